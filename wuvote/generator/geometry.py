import math
from dataclasses import dataclass, field

import klayout.db as db
import numpy as np

from .cellmodel import SUPPLIES, UNCONTACTED, BREAK, CellError, end

M1, POLY, CONT, ACTIV = "Metal1", "GatPoly", "Cont", "Activ"
SPACE_RULES = {M1: "M1_b", POLY: "Gat_b", CONT: "Cnt_b"}

# an Activ tie keeps GatPoly off (a gate across it would have the supply on both sides) and
# gate contacts clear of it
CROSS_RULES = {(ACTIV, POLY): "Gat_d", (ACTIV, CONT): "Cnt_e"}
LAYERS = (M1, POLY, CONT, ACTIV)


@dataclass(frozen=True)
class Box:
    left: int
    bottom: int
    right: int
    top: int

    def gap(self, other):
        dx = max(other.left - self.right, self.left - other.right, 0)
        dy = max(other.bottom - self.top, self.bottom - other.top, 0)
        return math.hypot(dx, dy)

    def overlaps(self, other):
        """Shares an area or an edge of positive length."""
        x = min(self.right, other.right) - max(self.left, other.left)
        y = min(self.top, other.top) - max(self.bottom, other.bottom)
        return x >= 0 and y >= 0 and (x > 0 or y > 0)


def box(x, y, half_width, half_height):
    return Box(x - half_width, y - half_height, x + half_width, y + half_height)


@dataclass
class Feature:
    """Shapes of one net that appear together: a contact, a branch, a runner, a landing."""
    name: str
    net: str
    kind: str
    shapes: dict = field(default_factory=dict)     # layer -> [Box]
    fixed: bool = False
    x: int = None                                  # where the net's trunk must reach
    track: str = None                              # the trunk track a branch leads to
    option: object = None                          # a contact's name, or the contacts a branch serves
    terminal: str = None
    rows: list = field(default_factory=list)       # contact rows a strap holds, or a branch needs
    stages: tuple = ()                             # stages whose order the feature depends on

    def add(self, layer, shape):
        self.shapes.setdefault(layer, []).append(shape)
        return self


@dataclass(frozen=True)
class Track:
    name: str
    y: int
    run_limit: int      # longest Metal1 run beside a rail, 0 for none
    landing: bool


@dataclass
class Terminal:
    name: str
    net: str
    kind: str           # "diffusion" or "gate"
    x: int
    strip: str = None   # diffusion strip, or for a gate the side it reaches: "n", "p" or "np"
    column: int = None


class Geometry:
    """Every shape the router can choose from, for one placed cell, in nm."""

    def __init__(self, grid, cell, columns, gaps, xs, sites, stages=None):
        self.grid, self.cell = grid, cell
        self.columns, self.gaps = columns, gaps
        self.stages = list(stages) if stages else [""] * len(columns)
        self.width = sites * grid.site
        extent = xs[-1] + end(columns[-1], grid)
        offset = (self.width - extent) // 2 // grid.grid * grid.grid
        self.xs = [x + offset for x in xs]
        self.rules = grid.rules
        self.inner = cell.inner_nets()
        self.pins = list(cell.inputs) + list(cell.outputs)
        self.tracks = self._tracks()
        self.activ = []
        self.features = []
        self.terminals = []
        self.positions = []
        self._diffusion()
        self._rails()
        self._gates()
        self._landings()
        self.connected = self._needs_trunk()
        for feature in self.features:
            feature.stages = self.stages_near(*span(feature))

    # fixed layout

    def _tracks(self):
        grid = self.grid
        tracks = []
        vss_edge, vdd_edge = grid.rail_half, grid.height - grid.rail_half
        for row in grid.rows:
            gap_below = row.y - grid.m1_width // 2 - vss_edge
            gap_above = vdd_edge - (row.y + grid.m1_width // 2)
            near = min(gap_below, gap_above) < self.rules["M1_e"]
            run_limit = self.rules["M1_e_cr"] if near else 0
            landing_half = grid.pad[1] // 2
            landing = (row.y - landing_half - vss_edge >= grid.m1_space
                       and vdd_edge - (row.y + landing_half) >= grid.m1_space)
            tracks.append(Track(row.name, row.y, run_limit, landing))
        return tracks

    def strip_rows(self, strip):
        return [row.y for row in self.grid.rows if row.strip == strip]

    def activ_range(self, finger):
        low, high = self.grid.n_activ if finger.strip == "n" else self.grid.p_activ
        return (high - finger.width, high) if finger.strip == "n" else (low, low + finger.width)

    def _diffusion(self):
        grid = self.grid
        reach = grid.half_pitch - grid.poly // 2       # gate edge to contact centre
        cont_end = grid.cont // 2 + grid.cont_activ
        found = []
        for strip in "np":
            for index, column in enumerate(self.columns):
                finger = column.finger(strip)
                if finger is None:
                    continue
                x, half = self.xs[index], column.length // 2
                left, right = column.sides(strip)
                extents = []
                for other_index, gap_index in ((index - 1, index - 1), (index + 1, index)):
                    other = self.columns[other_index] if 0 <= other_index < len(self.columns) else None
                    neighbour = other.finger(strip) if other is not None else None
                    gap = self.gaps[gap_index] if neighbour is not None else BREAK
                    if gap == BREAK:
                        extents.append(reach + cont_end)
                    elif gap == UNCONTACTED:
                        extents.append((self.xs[max(index, other_index)] - self.xs[min(index, other_index)]
                                        - half - other.length // 2) // 2)
                    elif neighbour.width > finger.width:
                        extents.append(reach + cont_end)
                    elif neighbour.width < finger.width:
                        # the wider diffusion ends Act.c past its gate, clear of the narrow gate's endcap
                        extents.append(self.rules["Act_c"])
                    else:
                        extents.append(reach)
                low, high = self.activ_range(finger)
                self.activ.append(Box(x - half - extents[0], low, x + half + extents[1], high))
                previous = self.columns[index - 1] if index else None
                shared_left = (previous is not None and previous.finger(strip) is not None
                               and self.gaps[index - 1] != BREAK)
                if not shared_left:
                    found.append((strip, left, x - half - reach, finger, index))
                elif self.gaps[index - 1] != UNCONTACTED:
                    edge = self.xs[index - 1] + previous.length // 2
                    narrow = min((finger, previous.finger(strip)), key=lambda item: item.width)
                    found.append((strip, left, edge + reach, narrow, index))
                following = self.columns[index + 1] if index + 1 < len(self.columns) else None
                shared_right = (following is not None and following.finger(strip) is not None
                                and self.gaps[index] != BREAK)
                if not shared_right:
                    found.append((strip, right, x + half + reach, finger, index))
        counts = {}
        for strip, net, x, finger, index in found:
            counts[net] = counts.get(net, 0) + 1
        for strip, net, x, finger, index in found:
            if net in self.inner and counts[net] == 1:
                continue
            low, high = self.activ_range(finger)
            rows = [y for y in self.strip_rows(strip)
                    if y - self.grid.cont // 2 - self.grid.cont_activ >= low
                    and y + self.grid.cont // 2 + self.grid.cont_activ <= high]
            if not rows:
                raise CellError(f"{finger.name}: no contact row fits its {finger.width / 1000:.3f} um diffusion")
            self.positions.append((strip, net, x, rows, index))
            self.terminals.append(Terminal(f"{net}@{strip}{x}", net, "diffusion", x, strip, index))

    def _rails(self):
        grid, width = self.grid, self.width
        vss = Feature("rail VSS", "VSS", "rail", fixed=True).add(M1, Box(0, -grid.rail_half, width, grid.rail_half))
        vdd = Feature("rail VDD", "VDD", "rail", fixed=True).add(
            M1, Box(0, grid.height - grid.rail_half, width, grid.height + grid.rail_half))
        self.features += [vss, vdd]
        half_node, half = grid.node_width // 2, grid.m1_width // 2
        half_cont = grid.cont // 2
        for strip, net, x, rows, index in self.positions:
            if net in SUPPLIES and (net == "VSS") != (strip == "n"):
                raise CellError(f"{net} on the {strip.upper()} strip at {x / 1000:.3f} um: the template taps "
                                f"VSS below the N strip and VDD above the P strip only")
            name = f"{net}@{strip}{x}"
            rail_row = rows[0] if net == "VSS" else rows[-1]
            choices = [rows] + ([[row] for row in rows] if len(rows) > 1 else [])
            for chosen in choices:
                if net in SUPPLIES and rail_row not in chosen:
                    continue
                strap = Feature(f"strap {name} {'+'.join(str(y) for y in chosen)}", net, "strap",
                                x=x, terminal=name, rows=list(chosen))
                for y in chosen:
                    strap.add(M1, box(x, y, half_node, half))
                    strap.add(CONT, box(x, y, half_cont, half_cont))
                if len(chosen) > 1:
                    strap.add(M1, Box(x - half, chosen[0], x + half, chosen[-1]))
                if net == "VSS":
                    strap.add(M1, Box(x - half, 0, x + half, chosen[0]))
                if net == "VDD":
                    strap.add(M1, Box(x - half, chosen[-1], x + half, grid.height))
                self.features.append(strap)
            if net in SUPPLIES:
                self.features += self._ties(strip, net, x, name)
                continue
            # a branch rises at the diffusion, or jogs along its contact row over a gate beside it
            # and rises there, as the kit's cells do past a crowded contact
            gates = [g for g in self.xs if abs(g - x) <= self.grid.half_pitch + max(c.length for c in self.columns) // 2]
            for track in self.tracks:
                if track.y in rows:
                    continue
                start = rows[0] if track.y < rows[0] else rows[-1]
                low, high = sorted((track.y, start))
                for rise in [x] + gates:
                    branch = Feature(f"branch {name}>{track.name}@{rise}", net, "branch", x=rise,
                                     track=track.name, terminal=name, rows=[start])
                    branch.add(M1, Box(rise - half, low, rise + half, high))
                    if rise != x:
                        branch.add(M1, Box(min(x, rise) - half, start - half, max(x, rise) + half, start + half))
                    self.features.append(branch)

    def _ties(self, strip, net, x, name):
        """Activ from a supply diffusion straight to its tap, in place of a strap: as wide as
        the diffusion between two gates less the poly space on each side."""
        grid = self.grid
        half = grid.half_pitch - grid.poly // 2 - self.rules["Gat_d"]
        inside = [box for box in self.activ if box.left <= x <= box.right
                  and (box.top <= grid.n_activ[1] if strip == "n" else box.bottom >= grid.p_activ[0])]
        if not inside:
            return []
        if strip == "n":
            shape = Box(x - half, grid.tap_p[1], x + half, min(box.bottom for box in inside))
        else:
            shape = Box(x - half, max(box.top for box in inside), x + half, grid.tap_n[0])
        tie = Feature(f"tie {name}", net, "tie", x=x, terminal=name)
        return [tie.add(ACTIV, shape)]

    def gate_terminals(self):
        found = []
        for index, column in enumerate(self.columns):
            x = self.xs[index]
            if column.n and column.p and not column.split:
                found.append(Terminal(f"{column.n.gate}@g{x}", column.n.gate, "gate", x, "np", index))
                continue
            for finger in column.fingers:
                found.append(Terminal(f"{finger.gate}@g{finger.strip}{x}", finger.gate, "gate", x, finger.strip, index))
        return found

    def column_poly(self, index, strip):
        grid, column = self.grid, self.columns[index]
        x, half = self.xs[index], column.length // 2
        bottom = grid.n_activ[0] - grid.endcap
        top = grid.p_activ[1] + grid.endcap
        if strip == "np":
            return Box(x - half, bottom, x + half, top)
        if strip == "n":
            return Box(x - half, bottom, x + half, grid.n_activ[1] + grid.endcap)
        return Box(x - half, grid.p_activ[0] - grid.endcap, x + half, top)

    def _gates(self):
        grid = self.grid
        half_node, half = grid.node_width // 2, grid.m1_width // 2
        half_cont, half_pad = grid.cont // 2, grid.poly_pad // 2
        rows = {row.channel: [] for row in grid.rows}
        for row in grid.rows:
            rows[row.channel].append(row.y)
        bottom_y = self._outer_contact("bottom")
        top_y = self._outer_contact("top")
        reach = grid.half_pitch - grid.poly // 2
        branches = {}
        for terminal in self.gate_terminals():
            self.terminals.append(terminal)
            index, x = terminal.column, terminal.x
            column = self.columns[index]
            length = column.length
            poly = self.column_poly(index, terminal.strip)
            self.features.append(Feature(f"gate {terminal.name}", terminal.net, "gate", fixed=True).add(POLY, poly))
            half_gate = max(half_pad, length // 2)
            options = []
            for y in rows["middle"]:
                options.append((f"mid{y}", x, y, []))
                for side in (-1, 1):
                    # the pad of a stub runs from the gate out past its contact, as in the kit's cells
                    stub = x + side * (length // 2 + reach)
                    far = stub + side * half_pad
                    pad = Box(min(x, far), y - half_pad, max(x, far), y + half_pad)
                    options.append((f"stub{'L' if side < 0 else 'R'}{y}", stub, y, [pad]))
            # a contact shifted until its pad is flush with the gate's far edge clears a gate
            # at the uncontacted pitch on the other side
            shift = max(0, half_pad - length // 2)
            places = [("", 0)] + ([("L", -shift), ("R", shift)] if shift else [])
            for y in rows["middle"]:
                for side, offset in places[1:]:
                    options.append((f"near{side}{y}", x + offset, y, []))
            for side, offset in places:
                if "n" in terminal.strip:
                    options.append((f"bottom{side}", x + offset, bottom_y, []))
                if "p" in terminal.strip:
                    options.append((f"top{side}", x + offset, top_y, []))
            # Metal1 encloses a gate contact on its left and right, or on its top and bottom
            shaped = [(name + shape, cx, cy, extra, node) for name, cx, cy, extra in options
                      for shape, node in (("", (half_node, half)), (" tall", (half, half_node)))]
            for name, cx, cy, extra, node in shaped:
                feature = Feature(f"contact {terminal.name} {name}", terminal.net, "contact", x=cx,
                                  option=name, terminal=terminal.name)
                feature.add(CONT, box(cx, cy, half_cont, half_cont))
                feature.add(M1, box(cx, cy, *node))
                if not extra:
                    feature.add(POLY, Box(min(cx - half_pad, x - half_gate), cy - half_pad,
                                          max(cx + half_pad, x + half_gate), cy + half_pad))
                for bar in extra:
                    feature.add(POLY, bar)
                if cy > poly.top:
                    feature.add(POLY, Box(poly.left, poly.top, poly.right, cy))
                if cy < poly.bottom:
                    feature.add(POLY, Box(poly.left, cy, poly.right, poly.bottom))
                self.features.append(feature)
                for track in self.tracks:
                    if track.y == cy:
                        continue
                    key = (terminal.name, cx, cy, track.name)
                    if key in branches:
                        branches[key].option.append(feature.name)
                        continue
                    low, high = sorted((track.y, cy))
                    branch = Feature(f"branch {terminal.name} {cx},{cy}>{track.name}", terminal.net, "branch",
                                     x=cx, track=track.name, option=[feature.name], terminal=terminal.name)
                    branch.add(M1, Box(cx - half, low, cx + half, high))
                    branches[key] = branch
                    self.features.append(branch)

        # poly runners outside the strips join neighbouring gates of one net, so a net can take
        # any run of its gates on either side; in the middle channel a runner joins two adjacent
        # columns of one gate net
        for side, band in (("n", grid.jumper_bottom), ("p", grid.jumper_top)):
            by_net = {}
            for terminal in self.terminals:
                if terminal.kind == "gate" and side in terminal.strip:
                    by_net.setdefault(terminal.net, []).append(terminal)
            for net, joined in sorted(by_net.items()):
                joined.sort(key=lambda terminal: terminal.x)
                for first, second in zip(joined, joined[1:]):
                    runner = Feature(f"runner {net} {side} {first.x}-{second.x}", net, "runner")
                    polys = [self.column_poly(t.column, t.strip) for t in (first, second)]
                    runner.add(POLY, Box(polys[0].left, band[0], polys[1].right, band[1]))
                    for poly in polys:
                        if side == "n":
                            runner.add(POLY, Box(poly.left, band[0], poly.right, poly.bottom))
                        else:
                            runner.add(POLY, Box(poly.left, poly.top, poly.right, band[1]))
                    runner.terminal = [first.name, second.name]
                    self.features.append(runner)
        half_poly = grid.poly // 2
        gates = [t for t in self.terminals if t.kind == "gate"]
        for first, second in zip(gates, gates[1:]):
            if (first.net != second.net or first.strip != "np" or second.strip != "np"
                    or second.column != first.column + 1):
                continue
            for y in rows["middle"]:
                runner = Feature(f"runner {first.net} middle{y} {first.x}-{second.x}", first.net, "runner")
                polys = [self.column_poly(t.column, t.strip) for t in (first, second)]
                runner.add(POLY, Box(polys[0].left, y - half_poly, polys[1].right, y + half_poly))
                runner.terminal = [first.name, second.name]
                self.features.append(runner)

    def _outer_contact(self, side):
        """Centre of a gate contact below the N strip or above the P strip: as far from the
        strip as the Metal1 space to the rail allows."""
        grid = self.grid
        half_cont = grid.cont // 2
        if side == "bottom":
            y = grid.rail_half + grid.m1_space + grid.m1_width // 2
            limit = grid.n_activ[0] - self.rules["Cnt_e"] - half_cont
            if y > limit:
                raise CellError("no gate contact fits between the VSS rail and the N strip")
            return y
        y = grid.height - grid.rail_half - grid.m1_space - grid.m1_width // 2
        limit = grid.p_activ[1] + self.rules["Cnt_e"] + half_cont
        if y < limit:
            raise CellError("no gate contact fits between the P strip and the VDD rail")
        return y

    def site_xs(self):
        grid = self.grid
        half = grid.pad[0] // 2 + grid.m1_space // 2
        return [k * grid.site for k in range(1, self.width // grid.site)
                if half <= k * grid.site <= self.width - half]

    def _landings(self):
        grid = self.grid
        half_w, half_h = grid.pad[0] // 2, grid.pad[1] // 2
        # Metal1 of a Via1 landing is wide on a trunk and tall on a riser, as the kit's Via1_XX and Via1_YX
        for net in self.pins:
            for x in self.site_xs():
                for track in self.tracks:
                    for shape, (width, height) in (("", (half_w, half_h)), (" tall", (half_h, half_w))):
                        landing = Feature(f"landing {net} {x} {track.name}{shape}", net, "landing",
                                          x=x, track=track.name)
                        landing.add(M1, box(x, track.y, width, height))
                        self.features.append(landing)

    def _needs_trunk(self):
        """Signal nets joined by a Metal1 trunk: every pin, and every net with two or more terminals."""
        counts = {}
        for terminal in self.terminals:
            counts[terminal.net] = counts.get(terminal.net, 0) + 1
        nets = {net for net, count in counts.items() if count > 1} | set(self.pins)
        gate_supplies = sorted({t.net for t in self.terminals if t.kind == "gate" and t.net in SUPPLIES})
        if gate_supplies:
            raise CellError(f"gates tied to {', '.join(gate_supplies)} are not drawn by the generator")
        # a gate must reach a trunk or a runner, so a lone gate has nothing to join
        alone = sorted({t.net for t in self.terminals if t.kind == "gate" and t.net not in nets})
        if alone:
            raise CellError("; ".join(f"net {net} reaches one gate column and nothing else" for net in alone))
        return sorted(nets - set(SUPPLIES))

    def stages_near(self, left, right):
        """Stages whose gates lie within a contacted pitch of an extent: the orders a shape there depends on."""
        reach = 2 * self.grid.half_pitch
        return tuple(sorted({stage for stage, x in zip(self.stages, self.xs) if left - reach <= x <= right + reach}))

    def trunk_box(self, track, left, right):
        half = self.grid.m1_width // 2
        y = next(t.y for t in self.tracks if t.name == track)
        return Box(left - half, y - half, right + half, y + half)

    def static_ok(self, feature):
        """Rules a feature must meet on its own: poly clear of Activ it does not cross, and
        everything clear of the cell edge by half a space, so cells abut."""
        if feature.kind in ("gate", "rail"):
            return True
        for shape in feature.shapes.get(POLY, []):
            if any(shape.gap(activ) < self.rules["Gat_d"] for activ in self.activ):
                return False
            if shape.left < self.rules["Gat_b"] // 2 or shape.right > self.width - self.rules["Gat_b"] // 2:
                return False
        for shape in feature.shapes.get(M1, []):
            if shape.left < self.grid.m1_space // 2 or shape.right > self.width - self.grid.m1_space // 2:
                return False
        return True


def span(feature):
    boxes = [shape for shapes in feature.shapes.values() for shape in shapes]
    return min(b.left for b in boxes), max(b.right for b in boxes)


class Clashes:
    """clash() over every pair of a cell's features that lie within a space of each other in x,
    with two short cuts that give the same answers. Features whose boxes on every spaced layer
    keep the space cannot clash, and a pair already judged at another x (the same shapes, nets
    alike or not, one offset) is not judged again. Judged pairs are kept across attempts, because
    the orders of one cell repeat most of their shapes."""

    LIMIT = 1_000_000
    remembered = {}

    def __init__(self, rules):
        self.rules = rules
        self.spaces = {layer: rules[rule] for layer, rule in SPACE_RULES.items()}
        self.cross = {pair: rules[rule] for pair, rule in CROSS_RULES.items()}
        key = (tuple(sorted(self.spaces.items())), tuple(sorted(self.cross.items())))
        self.outlines, self.known = Clashes.remembered.setdefault(key, ({}, {}))
        if len(self.known) > self.LIMIT:
            self.outlines.clear()
            self.known.clear()
        self.seen = {}

    def outline(self, feature):
        """Anchor x and a number for the feature's shapes relative to it."""
        found = self.seen.get(id(feature))
        if found is None:
            boxes = [shape for layer in LAYERS for shape in feature.shapes.get(layer, [])]
            anchor = min(shape.left for shape in boxes) if boxes else 0
            shapes = (feature.kind == "contact",) + tuple(
                (layer, tuple((b.left - anchor, b.bottom, b.right - anchor, b.top) for b in feature.shapes[layer]))
                for layer in LAYERS if feature.shapes.get(layer))
            found = self.seen[id(feature)] = (anchor, self.outlines.setdefault(shapes, len(self.outlines)), feature)
        return found

    def near(self, ordered, spans, reach):
        """Pairs (i, j), i < j, of features in x order whose left edges lie within reach of the
        right edge of the first, and whose boxes come closer than a space on some layer or pair
        of layers."""
        count = len(ordered)
        lefts = np.array([spans[f.name][0] for f in ordered], dtype=np.int64)
        rights = np.array([spans[f.name][1] for f in ordered], dtype=np.int64)
        ends = np.searchsorted(lefts, rights + reach, side="right")
        sizes = np.maximum(ends - np.arange(1, count + 1), 0)
        first = np.repeat(np.arange(count), sizes)
        starts = np.cumsum(sizes) - sizes
        second = first + 1 + np.arange(len(first)) - np.repeat(starts, sizes)
        close = np.zeros(len(first), dtype=bool)
        bounds, present = {}, {}
        for layer in LAYERS:
            bounds[layer] = np.full((count, 4), 0, dtype=np.int64)
            present[layer] = np.zeros(count, dtype=bool)
            for index, feature in enumerate(ordered):
                items = feature.shapes.get(layer)
                if items:
                    present[layer][index] = True
                    bounds[layer][index] = (min(b.left for b in items), min(b.bottom for b in items),
                                            max(b.right for b in items), max(b.top for b in items))
        pairs = [(layer, layer, space) for layer, space in self.spaces.items()]
        pairs += [(a, b, space) for (a, b), space in self.cross.items()]
        pairs += [(b, a, space) for (a, b), space in self.cross.items()]
        for one, other, space in pairs:
            a, b = bounds[one][first], bounds[other][second]
            dx = np.maximum(np.maximum(b[:, 0] - a[:, 2], a[:, 0] - b[:, 2]), 0)
            dy = np.maximum(np.maximum(b[:, 1] - a[:, 3], a[:, 1] - b[:, 3]), 0)
            close |= present[one][first] & present[other][second] & (dx * dx + dy * dy < space * space)
        return zip(first[close].tolist(), second[close].tolist())

    def __call__(self, first, second):
        anchor, shapes, _ = self.outline(first)
        other_anchor, other_shapes, _ = self.outline(second)
        key = (first.net == second.net, shapes, other_shapes, other_anchor - anchor)
        found = self.known.get(key)
        if found is None:
            found = self.known[key] = clash(first, second, self.rules)
        return found


def clash(first, second, rules):
    """Whether two features cannot both be drawn: shapes of different nets closer than a
    space, or two features of one net that neither touch nor keep a space apart (a notch)."""
    for (one, other), rule in CROSS_RULES.items():
        for a_feature, b_feature in ((first, second), (second, first)):
            if other == CONT and b_feature.kind != "contact":
                continue
            for a in a_feature.shapes.get(one, []):
                for b in b_feature.shapes.get(other, []):
                    if a.overlaps(b) or a.gap(b) < rules[rule]:
                        return True
    same = first.net == second.net
    if same and any(a.overlaps(b) for layer in SPACE_RULES if layer != CONT
                    for a in first.shapes.get(layer, []) for b in second.shapes.get(layer, [])):
        for a in first.shapes.get(CONT, []):
            for b in second.shapes.get(CONT, []):
                if a != b and (a.overlaps(b) or a.gap(b) < rules[SPACE_RULES[CONT]]):
                    return True
        return notched(first, second, rules)
    for layer, rule in SPACE_RULES.items():
        space = rules[rule]
        for a in first.shapes.get(layer, []):
            for b in second.shapes.get(layer, []):
                if same and layer == CONT and a == b:
                    continue
                if not same and a.overlaps(b) or a.gap(b) < space:
                    return True
    return False


def notched(first, second, rules):
    """Whether two touching features of one net leave a notch or a gap narrower than a space
    once merged."""
    for layer in (M1, POLY):
        boxes = first.shapes.get(layer, []) + second.shapes.get(layer, [])
        if not first.shapes.get(layer) or not second.shapes.get(layer):
            continue
        region = db.Region()
        for shape in boxes:
            region.insert(db.Box(shape.left, shape.bottom, shape.right, shape.top))
        region.merge()
        space = rules[SPACE_RULES[layer]]
        if not region.notch_check(space).is_empty() or not region.space_check(space).is_empty():
            return True
    return False
