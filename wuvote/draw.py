import klayout.db as db


class DrawError(Exception):
    pass


class Drawing:
    """The shapes of one cell, per layer and per Metal1 net, in nm."""

    def __init__(self, grid, name, width):
        self.grid, self.name, self.width = grid, name, width
        self.shapes = {layer: db.Region() for layer in grid.layers}
        self.metal = {}
        self.labels = []

    def add(self, layer, left, bottom, right, top):
        self.shapes[layer].insert(db.Box(left, bottom, right, top))

    def wire(self, net, left, bottom, right, top):
        self.metal.setdefault(net, db.Region()).insert(db.Box(left, bottom, right, top))


def draw(problem, route, name, ports):
    grid, rows = problem.grid, {row.name: row for row in problem.grid.rows}
    width, height = problem.width, grid.height
    drawing = Drawing(grid, name, width)
    cont_half = grid.cont // 2

    # frame, rails, taps and wells
    drawing.add("prBoundary", 0, 0, width, height)
    drawing.wire("VSS", 0, -grid.rail_half, width, grid.rail_half)
    drawing.wire("VDD", 0, height - grid.rail_half, width, height + grid.rail_half)
    drawing.add("Activ", 0, grid.tap_p[0], width, grid.tap_p[1])
    drawing.add("Activ", 0, grid.tap_n[0], width, grid.tap_n[1])
    x = grid.tap_cont_offset
    while x + grid.cont + grid.cont_activ <= width:
        for low, high in (grid.tap_p, grid.tap_n):
            middle = (low + high) // 2
            drawing.add("Cont", x, middle - cont_half, x + grid.cont, middle + cont_half)
        x += grid.tap_cont_pitch
    drawing.add("pSD", -grid.tap_psd_overhang, grid.tap_psd[0], width + grid.tap_psd_overhang, grid.tap_psd[1])
    drawing.add("pSD", -grid.psd_overhang, grid.psd[0], width + grid.psd_overhang, grid.psd[1])
    drawing.add("NWell", -grid.nwell_overhang, grid.nwell[0], width + grid.nwell_overhang, grid.nwell[1])

    # diffusion
    reach = grid.cont_activ + cont_half
    strips = {"n": grid.n_activ, "p": grid.p_activ}
    for strip in "np":
        low, high = strips[strip]
        start, last = 0, len(problem.slots) - 1
        for k in range(2, last + 1, 2):
            if problem.slots[k - 1][0] is None and problem.slots[k - 2][1][strip] != problem.slots[k][1][strip]:
                drawing.add("Activ", problem.x(start) - reach, low, problem.x(k - 2) + reach, high)
                start = k
        drawing.add("Activ", problem.x(start) - reach, low, problem.x(last) + reach, high)

    # gates, jumpers and poly contacts
    poly_half = grid.poly // 2
    bottom_end = grid.n_activ[0] - grid.endcap
    top_end = grid.p_activ[1] + grid.endcap
    for k, net in problem.gates.items():
        low, high = bottom_end, top_end
        if route.jumpers.get(net) == "bottom":
            low = grid.jumper_bottom[0]
        if route.jumpers.get(net) == "top":
            high = grid.jumper_top[1]
        drawing.add("GatPoly", problem.x(k) - poly_half, low, problem.x(k) + poly_half, high)
    for net, side in route.jumpers.items():
        columns = [k for k, gate in problem.gates.items() if gate == net]
        low, high = grid.jumper_bottom if side == "bottom" else grid.jumper_top
        drawing.add("GatPoly", problem.x(min(columns)) - poly_half, low, problem.x(max(columns)) + poly_half, high)
    pad_half = grid.poly_pad // 2
    for k, net in problem.gates.items():
        contacts = [rows[name].y for (position, name), owner in route.nodes.items()
                    if position == k and owner == net and rows[name].channel == "middle"]
        if contacts:
            drawing.add("GatPoly", problem.x(k) - pad_half, min(contacts) - pad_half,
                        problem.x(k) + pad_half, max(contacts) + pad_half)
        for y in contacts:
            drawing.add("Cont", problem.x(k) - cont_half, y - cont_half, problem.x(k) + cont_half, y + cont_half)

    # diffusion contacts
    owners = {}
    for strip, net, positions, needed in problem.pieces:
        for k in positions:
            owners[k, strip] = net
    for (k, name), net in route.nodes.items():
        row = rows[name]
        if row.strip and owners.get((k, row.strip)) == net:
            drawing.add("Cont", problem.x(k) - cont_half, row.y - cont_half, problem.x(k) + cont_half, row.y + cont_half)

    # Metal1: nodes, wires between neighbours, filled squares, rail taps and landings
    half_w, half_h, wire_half = grid.node_width // 2, grid.m1_width // 2, grid.m1_width // 2
    order = sorted(rows.values(), key=lambda row: row.y)
    names = [row.name for row in order]
    for (k, name), net in route.nodes.items():
        y = rows[name].y
        drawing.wire(net, problem.x(k) - half_w, y - half_h, problem.x(k) + half_w, y + half_h)
        upper = names.index(name) + 1
        if upper < len(names) and route.nodes.get((k, names[upper])) == net:
            drawing.wire(net, problem.x(k) - wire_half, y, problem.x(k) + wire_half, rows[names[upper]].y)
            if route.nodes.get((k + 1, name)) == net and route.nodes.get((k + 1, names[upper])) == net:
                drawing.wire(net, problem.x(k), y, problem.x(k + 1), rows[names[upper]].y)
        if (name == names[0] and net == "VSS") or (name == names[-1] and net == "VDD"):
            rail = grid.rail_half if net == "VSS" else height - grid.rail_half
            low, high = sorted((rail, y))
            drawing.wire(net, problem.x(k) - wire_half, low, problem.x(k) + wire_half, high)
            if route.nodes.get((k + 1, name)) == net:
                drawing.wire(net, problem.x(k), low, problem.x(k + 1), high)
    landing_w, landing_h = grid.pad[0] // 2, grid.pad[1] // 2
    for net, (x, name) in route.pads.items():
        y = rows[name].y
        pad = db.Box(x - landing_w, y - landing_h, x + landing_w, y + landing_h)
        drawing.wire(net, pad.left, pad.bottom, pad.right, pad.top)
        for (k, other), owner in route.nodes.items():
            if owner != net or other == name:
                continue
            node = db.Box(problem.x(k) - half_w, rows[other].y - half_h, problem.x(k) + half_w, rows[other].y + half_h)
            left, right = max(pad.left, node.left), min(pad.right, node.right)
            gap_low, gap_high = (pad.top, node.bottom) if node.bottom >= pad.top else (node.top, pad.bottom)
            if left < right and 0 < gap_high - gap_low < grid.m1_space:
                drawing.wire(net, left, gap_low, right, gap_high)
        drawing.labels.append((net, x, y))
    drawing.labels.append(("VSS", width // 2, 0))
    drawing.labels.append(("VDD", width // 2, height))

    missing = sorted(set(ports) - set(drawing.metal))
    if missing:
        raise DrawError(f"{name}: no Metal1 for the ports {', '.join(missing)}")
    return drawing


def write_gds(drawing, path, ports):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(drawing.name)
    layers = {name: layout.layer(*number) for name, number in drawing.grid.layers.items()}
    for name, region in drawing.shapes.items():
        if name in layers:
            cell.shapes(layers[name]).insert(region.merged())
    metal = db.Region()
    for region in drawing.metal.values():
        metal += region
    cell.shapes(layers["Metal1"]).insert(metal.merged())
    for net in ports:
        cell.shapes(layers["Metal1.pin"]).insert(drawing.metal[net].merged())
    for net, x, y in drawing.labels:
        text = db.Text(net, db.Trans(x, y))
        text.halign, text.valign = db.HAlign.HAlignCenter, db.VAlign.VAlignCenter
        text.size = drawing.grid.label_size
        cell.shapes(layers["Metal1.text"]).insert(text)
    layout.write(str(path))
    return layout
