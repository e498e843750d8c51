import klayout.db as db

LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0),
          "Metal1.pin": (8, 2), "Metal1.text": (8, 25), "pSD": (14, 0), "NWell": (31, 0),
          "prBoundary": (189, 4)}

HEIGHT = 3780
SITE = 480
N_STRIP = (710, 1350)
P_STRIP = (2130, 3070)
PTAP = (-150, 150)
NTAP = (3630, 3930)
TAP_PSD = (-180, 180)
P_PSD = (1760, 3600)
NWELL = (1750, 4170)

GATE = 130
GATE_SPACE = 70
CONT = 160
CONT_GATE = 110
CONT_ACTIV = 70
POLY_END = 180


class Cell:
    """Boxes in nm on the template's rows, written as one flat GDS cell."""

    def __init__(self, name, sites):
        self.name, self.width = name, sites * SITE
        self.boxes = {layer: db.Region() for layer in LAYERS}
        self.labels = []
        self.pins = {}

    def add(self, layer, left, bottom, right, top):
        self.boxes[layer].insert(db.Box(left, bottom, right, top))

    def contact(self, x, y, pad=(360, 260), net=None):
        half = CONT // 2
        self.add("Cont", x - half, y - half, x + half, y + half)
        self.metal(net, x - pad[0] // 2, y - pad[1] // 2, x + pad[0] // 2, y + pad[1] // 2)

    def metal(self, net, left, bottom, right, top):
        self.add("Metal1", left, bottom, right, top)
        if net:
            self.pins.setdefault(net, db.Region()).insert(db.Box(left, bottom, right, top))

    def label(self, net, x, y):
        self.labels.append((net, x, y))

    def frame(self):
        width = self.width
        self.add("prBoundary", 0, 0, width, HEIGHT)
        self.add("Activ", 0, PTAP[0], width, PTAP[1])
        self.add("Activ", 0, NTAP[0], width, NTAP[1])
        for x in range(160, width - CONT - CONT_ACTIV + 1, SITE):
            for middle in (0, HEIGHT):
                self.add("Cont", x, middle - CONT // 2, x + CONT, middle + CONT // 2)
        self.add("pSD", -70, TAP_PSD[0], width + 70, TAP_PSD[1])
        self.add("pSD", -70, P_PSD[0], width + 70, P_PSD[1])
        self.add("NWell", -240, NWELL[0], width + 240, NWELL[1])
        self.metal("VSS", 0, -220, width, 220)
        self.metal("VDD", 0, HEIGHT - 220, width, HEIGHT + 220)
        self.label("VSS", width // 2, 0)
        self.label("VDD", width // 2, HEIGHT)

    def write(self, path):
        layout = db.Layout()
        layout.dbu = 0.001
        top = layout.create_cell(self.name)
        for name, region in self.boxes.items():
            if not region.is_empty():
                top.shapes(layout.layer(*LAYERS[name])).insert(region.merged())
        pins = top.shapes(layout.layer(*LAYERS["Metal1.pin"]))
        for region in self.pins.values():
            pins.insert(region.merged())
        for net, x, y in self.labels:
            text = db.Text(net, db.Trans(x, y))
            text.size = 200
            top.shapes(layout.layer(*LAYERS["Metal1.text"])).insert(text)
        layout.write(str(path))
        return path


def drain_strap(cell, net, x):
    """Contact columns at x in both strips, joined by one Metal1 strap."""
    for y in (860, 1200, 2330, 2870):
        cell.add("Cont", x - 80, y - 80, x + 80, y + 80)
    cell.metal(net, x - 130, 730, x + 130, 3000)


def source_strap(cell, x, strips="np"):
    """Source contacts strapped to the rails on Metal1, the usual way."""
    if "n" in strips:
        cell.add("Cont", x - 80, 950, x + 80, 1110)
        cell.metal("VSS", x - 130, 0, x + 130, 1160)
    if "p" in strips:
        cell.add("Cont", x - 80, 2330, x + 80, 2490)
        cell.metal("VDD", x - 130, 2280, x + 130, HEIGHT)


def inverter_pair(name="tie_inv2", tie=240, vss="tie", vdd="tie", runner=None):
    """Two fingers of one inverter around a shared source, tied to the tap strips.

    vss and vdd are "tie" (Activ to the tap strip), "strap" (Metal1 to the rail), "both" or
    "signal" (strapped, and a tie goes from a drain to the tap strip). runner draws a GatPoly wire
    at that y across the whole diffusion, joined to the gates, so below the N strip it crosses
    the VSS tie and above the P strip the VDD tie.
    """
    cell = Cell(name, 4)
    cell.frame()
    first = 640
    second = first + GATE + 380
    middle = (first + GATE + second) // 2
    left = first - CONT_GATE - CONT - CONT_ACTIV
    right = second + GATE + CONT_GATE + CONT + CONT_ACTIV

    # diffusion strips
    cell.add("Activ", left, N_STRIP[0], right, N_STRIP[1])
    cell.add("Activ", left, P_STRIP[0], right, P_STRIP[1])

    # ties
    half = tie // 2
    if vss in ("tie", "both"):
        cell.add("Activ", middle - half, PTAP[1] - 10, middle + half, N_STRIP[0] + 10)
    if vdd in ("tie", "both"):
        cell.add("Activ", middle - half, P_STRIP[1] - 10, middle + half, NTAP[0] + 10)
    if vss == "signal":
        cell.add("Activ", left, PTAP[1] - 10, left + tie, N_STRIP[0] + 10)
    if vss in ("strap", "both", "signal"):
        source_strap(cell, middle, "n")
    if vdd in ("strap", "both"):
        source_strap(cell, middle, "p")

    # gates joined in the middle channel
    bottom, top = N_STRIP[0] - POLY_END, P_STRIP[1] + POLY_END
    if runner is not None:
        bottom, top = min(bottom, runner), max(top, runner + GATE)
    for x in (first, second):
        cell.add("GatPoly", x, bottom, x + GATE, top)
    cell.add("GatPoly", first, 1740, second + GATE, 2040)
    cell.contact(middle, 1890, net="A")
    cell.label("A", middle, 1890)
    if runner is not None:
        cell.add("GatPoly", left, runner, right, runner + GATE)

    # drains
    drain_strap(cell, "Y", left + CONT_ACTIV + CONT // 2)
    drain_strap(cell, "Y", right - CONT_ACTIV - CONT // 2)
    cell.metal("Y", left + CONT_ACTIV - 50, 1400, right - CONT_ACTIV + 50, 1560)
    cell.label("Y", left + CONT_ACTIV + CONT // 2, 1480)
    return cell


def inverter_end(name="tie_inv1", tie=240):
    """One inverter with its source at the cell end, tied down and up."""
    cell = Cell(name, 3)
    cell.frame()
    gate = 655
    left = gate - GATE_SPACE - tie
    right = gate + GATE + CONT_GATE + CONT + CONT_ACTIV

    cell.add("Activ", left, N_STRIP[0], right, N_STRIP[1])
    cell.add("Activ", left, P_STRIP[0], right, P_STRIP[1])
    cell.add("Activ", left, PTAP[1] - 10, left + tie, N_STRIP[0] + 10)
    cell.add("Activ", left, P_STRIP[1] - 10, left + tie, NTAP[0] + 10)

    cell.add("GatPoly", gate, N_STRIP[0] - POLY_END, gate + GATE, P_STRIP[1] + POLY_END)
    cell.add("GatPoly", 330, 1740, gate + GATE, 2040)
    cell.contact(480, 1890, net="A")
    cell.label("A", 480, 1890)

    x = right - CONT_ACTIV - CONT // 2
    drain_strap(cell, "Y", x)
    cell.label("Y", x, 1890)
    return cell


def poly_wire(name="wire_inv2", side="below", cut=False):
    """Two inverter fingers whose gates meet only through a GatPoly wire outside Activ.

    The wire runs below the N strip or above the P strip and ends at the A contact, which
    sits in the middle channel right of the diffusion. cut removes the wire between the gates.
    """
    cell = Cell(name, 5)
    cell.frame()
    first = 640
    second = first + GATE + 380
    middle = (first + GATE + second) // 2
    left = first - CONT_GATE - CONT - CONT_ACTIV
    right = second + GATE + CONT_GATE + CONT + CONT_ACTIV
    column = right + 360

    cell.add("Activ", left, N_STRIP[0], right, N_STRIP[1])
    cell.add("Activ", left, P_STRIP[0], right, P_STRIP[1])
    source_strap(cell, middle)

    # gates and the wire
    wire = (300, 460) if side == "below" else (3300, 3460)
    bottom, top = min(wire[0], N_STRIP[0] - POLY_END), max(wire[1], P_STRIP[1] + POLY_END)
    for x in (first, second):
        cell.add("GatPoly", x, bottom, x + GATE, top)
    cell.add("GatPoly", first, wire[0], column + GATE // 2, wire[1])
    cell.add("GatPoly", column - GATE // 2, min(wire[0], 1740), column + GATE // 2,
             max(wire[1], 2040))
    cell.add("GatPoly", column - 150, 1740, column + 150, 2040)
    if cut:
        cell.boxes["GatPoly"] -= db.Region(db.Box(first + GATE + 30, wire[0] - 10,
                                                  second - 30, wire[1] + 10))
    cell.contact(column, 1890, net="A")
    cell.label("A", column, 1890)

    drain_strap(cell, "Y", left + CONT_ACTIV + CONT // 2)
    drain_strap(cell, "Y", right - CONT_ACTIV - CONT // 2)
    cell.metal("Y", left + CONT_ACTIV - 50, 1400, right - CONT_ACTIV + 50, 1560)
    cell.label("Y", left + CONT_ACTIV + CONT // 2, 1480)
    return cell


def gate_contact(cell, net, gate):
    """A contact above the N strip on the gate at x, padded upward on Metal1."""
    centre = gate + GATE // 2
    cell.add("GatPoly", centre - 150, 1740, centre + 150, 2040)
    cell.contact(centre, 1890, pad=(260, 360), net=net)
    cell.label(net, centre, 1890)


def stepped(name="step_shared", facing="shared", gap=False, tie=False):
    """Two nmos of 0.64 and 0.42 um on one Activ that steps down between them.

    facing "shared": Y, A, n1 (the step), B, VSS, as a two-high stack. The step keeps
    0.23 um (Act.c) from the wider gate.
    facing "apart": VSS, A, Y, the step, Z, B, VSS, with gap splitting the Activ at the step.
    tie draws Activ from the diffusion between the gates down to the ptap strip.
    """
    cell = Cell(name, 5)
    cell.frame()
    wide = N_STRIP
    narrow = (N_STRIP[0], N_STRIP[0] + 420)
    first = 640
    inner = 380 if facing == "shared" else 900
    second = first + GATE + inner
    step = first + GATE + (230 if facing == "shared" else inner // 2)
    left = first - CONT_GATE - CONT - CONT_ACTIV
    right = second + GATE + CONT_GATE + CONT + CONT_ACTIV

    # diffusion
    half_gap = 105 if gap else 0
    cell.add("Activ", left, wide[0], step - half_gap, wide[1])
    cell.add("Activ", step + half_gap, narrow[0], right, narrow[1])
    if tie:
        cell.add("Activ", first + GATE + GATE_SPACE, PTAP[1] - 10, second - GATE_SPACE,
                 N_STRIP[0] + 10)

    # gates
    for x in (first, second):
        cell.add("GatPoly", x, N_STRIP[0] - POLY_END, x + GATE, 2040)
    gate_contact(cell, "A", first)
    gate_contact(cell, "B", second)

    # contacts
    low = (narrow[0] + narrow[1]) // 2
    outer_left = left + CONT_ACTIV + CONT // 2
    outer_right = right - CONT_ACTIV - CONT // 2
    cell.add("Cont", outer_right - 80, low - 80, outer_right + 80, low + 80)
    cell.metal("VSS", outer_right - 130, 0, outer_right + 130, low + 130)
    if facing == "shared":
        for y in (860, 1200):
            cell.add("Cont", outer_left - 80, y - 80, outer_left + 80, y + 80)
        cell.metal("Y", outer_left - 130, 730, outer_left + 130, 1330)
        cell.label("Y", outer_left, 1030)
        return cell
    cell.add("Cont", outer_left - 80, low - 80, outer_left + 80, low + 80)
    cell.metal("VSS", outer_left - 130, 0, outer_left + 130, low + 130)
    for net, x in (("Y", first + GATE + CONT_GATE + CONT // 2),
                   ("Z", second - CONT_GATE - CONT // 2)):
        cell.add("Cont", x - 80, low - 80, x + 80, low + 80)
        cell.metal(net, x - 130, low - 180, x + 130, low + 180)
        cell.label(net, x, low)
    return cell


def stacked(name="stack_p", touching=False):
    """Two pmos of 0.34 and 0.39 um one above the other in the P strip, under one gate A.

    Both sources go to VDD, the drains to Y (lower) and Z (upper). touching draws the upper
    Activ down onto the lower one.
    """
    cell = Cell(name, 3)
    cell.frame()
    gate = 640
    left = gate - CONT_GATE - CONT - CONT_ACTIV
    right = gate + GATE + CONT_GATE + CONT + CONT_ACTIV
    lower = (P_STRIP[0], P_STRIP[0] + 340)
    upper = (P_STRIP[1] - 390, P_STRIP[1])

    cell.add("Activ", left, lower[0], right, lower[1])
    cell.add("Activ", left, lower[1] if touching else upper[0], right, upper[1])

    cell.add("GatPoly", gate, 1550, gate + GATE, P_STRIP[1] + POLY_END)
    cell.add("GatPoly", gate - 85, 1550, gate + 215, 1850)
    cell.contact(gate + GATE // 2, 1700, net="A")
    cell.label("A", gate + GATE // 2, 1700)

    # sources to VDD, drains apart
    outer_left = left + CONT_ACTIV + CONT // 2
    outer_right = right - CONT_ACTIV - CONT // 2
    rows = ((lower[0] + lower[1]) // 2, (upper[0] + upper[1]) // 2)
    for y in rows:
        cell.add("Cont", outer_left - 80, y - 80, outer_left + 80, y + 80)
        cell.add("Cont", outer_right - 80, y - 80, outer_right + 80, y + 80)
    cell.metal("VDD", outer_left - 130, rows[0] - 130, outer_left + 130, HEIGHT)
    for net, y in zip(("Y", "Z"), rows):
        cell.metal(net, outer_right - 180, y - 130, outer_right + 180, y + 130)
        cell.label(net, outer_right, y)
    return cell
