import math
from dataclasses import dataclass, field

import z3

from .place import SUPPLIES

RLIMIT = 20_000_000


class RouteError(Exception):
    pass


@dataclass
class Problem:
    """One placed stage on the template grid."""
    grid: object
    slots: list
    pins: list
    width: int
    origin: int = 0
    pieces: list = field(default_factory=list)      # (strip, net, [positions], needs contact)
    gates: dict = field(default_factory=dict)       # position -> gate net

    def __post_init__(self):
        span = self.grid.half_pitch * (len(self.slots) - 1)
        self.origin = (self.width - span) // 2 // self.grid.grid * self.grid.grid
        self.gates = {k: gate for k, (gate, _) in enumerate(self.slots) if gate}
        self.pieces = diffusion_pieces(self.slots)
        counts = {}
        for strip, net, positions in self.pieces:
            counts[net] = counts.get(net, 0) + 1
        for net in self.gates.values():
            counts[net] = counts.get(net, 0) + 1
        self.pieces = [(strip, net, positions, net in SUPPLIES or net in self.pins or counts[net] > 1)
                       for strip, net, positions in self.pieces]
        self.nets = sorted({net for _, net, _, needed in self.pieces if needed} | set(self.gates.values()) | set(self.pins))

    def x(self, position):
        return self.origin + position * self.grid.half_pitch


def diffusion_pieces(slots):
    """Activ pieces of each strip: (strip, net, even positions); a break joins them where the nets agree."""
    pieces = []
    for strip in "np":
        current = None
        for k in range(0, len(slots), 2):
            net = slots[k][1][strip]
            if current and slots[k - 1][0] is None and current[1] == net:
                current[2].append(k)
                continue
            if current:
                pieces.append(current)
            current = (strip, net, [k])
        pieces.append(current)
    return pieces


@dataclass
class Route:
    status: str
    nodes: dict = field(default_factory=dict)       # (position, row name) -> net
    jumpers: dict = field(default_factory=dict)     # net -> "bottom" or "top"
    pads: dict = field(default_factory=dict)        # net -> (x in nm, row name)
    rlimit: int = RLIMIT
    rounds: int = 0


def groups(graph):
    """Connected groups of a graph given as {item: neighbours}, in a fixed order."""
    found, seen = [], set()
    for start in sorted(graph, key=str):
        if start in seen:
            continue
        group, stack = set(), [start]
        while stack:
            item = stack.pop()
            if item not in group:
                group.add(item)
                stack.extend(graph[item] - group)
        seen |= group
        found.append(group)
    return found


def box_gap(a, b):
    dx = max(a[0] - b[2], b[0] - a[2], 0)
    dy = max(a[1] - b[3], b[1] - a[3], 0)
    return math.hypot(dx, dy)


class Router:
    def __init__(self, problem, rlimit=RLIMIT, rounds=400):
        self.rounds = rounds
        self.problem = problem
        self.grid = problem.grid
        self.rlimit = rlimit
        self.rows = list(self.grid.rows)
        self.positions = range(len(problem.slots))
        self.longest = (self.grid.m1_run_limit - self.grid.node_width) // self.grid.half_pitch + 1

    def rail_row(self, net):
        """Index of the row beside a supply's rail, None for a signal."""
        return {"VSS": 0, "VDD": len(self.rows) - 1}.get(net)

    def run_limited(self, net, index):
        """A row beside a rail keeps runs short of the wide-metal rule; a supply run there is
        filled to its own rail, so it is limited on that row too."""
        return bool(self.rows[index].run_limit) or self.rail_row(net) == index

    def node_box(self, position, row):
        half_w, half_h = self.grid.node_width // 2, self.grid.m1_width // 2
        x = self.problem.x(position)
        return (x - half_w, row.y - half_h, x + half_w, row.y + half_h)

    def pad_box(self, x, row):
        half_w, half_h = self.grid.pad[0] // 2, self.grid.pad[1] // 2
        return (x - half_w, row.y - half_h, x + half_w, row.y + half_h)

    def pad_sites(self):
        site, width = self.grid.site, self.problem.width
        half = self.grid.pad[0] // 2 + self.grid.m1_space // 2
        return [k * site for k in range(1, width // site + 1) if half <= k * site <= width - half]

    def neighbours(self, position, index):
        found = []
        if position > 0:
            found.append((position - 1, index))
        if position + 1 < len(self.problem.slots):
            found.append((position + 1, index))
        if index > 0:
            found.append((position, index - 1))
        if index + 1 < len(self.rows):
            found.append((position, index + 1))
        return found

    def solve(self):
        problem, grid, rows = self.problem, self.grid, self.rows
        # a context of its own keeps each solve apart from earlier ones in the same process
        context = self.context = z3.Context()
        solver = z3.SolverFor("QF_FD", ctx=context)
        solver.set("random_seed", 1)
        nets = problem.nets
        keys = [(k, i) for k in self.positions for i in range(len(rows))]
        use = {(net, key): z3.Bool(f"u_{net}_{key[0]}_{key[1]}", context) for net in nets for key in keys}

        def used(net, key):
            return use[net, key]

        for key in keys:
            solver.add(z3.PbLe([(used(net, key), 1) for net in nets], 1))

        # neighbours in a row are one net or apart
        for i in range(len(rows)):
            for k in self.positions[:-1]:
                for a in nets:
                    solver.add(z3.Implies(used(a, (k, i)), z3.And([z3.Not(used(b, (k + 1, i))) for b in nets if b != a])))

        # horizontal runs beside a rail
        for i in range(len(rows)):
            for net in nets:
                if self.run_limited(net, i):
                    for k in range(len(problem.slots) - self.longest):
                        solver.add(z3.Not(z3.And([used(net, (k + step, i)) for step in range(self.longest + 1)])))

        # diffusion contacts
        for strip, net, positions, needed in problem.pieces:
            if needed:
                solver.add(z3.Or([used(net, (k, i)) for k in positions for i, row in enumerate(rows) if row.strip == strip]))

        # poly contacts and jumpers
        middle = [i for i, row in enumerate(rows) if row.channel == "middle"]
        jumpers = {}
        gate_columns = {}
        for k, net in problem.gates.items():
            gate_columns.setdefault(net, []).append(k)
        for net, columns in gate_columns.items():
            contacts = [z3.Or([used(net, (k, i)) for i in middle]) for k in columns]
            if len(columns) > 1:
                jumpers[net] = (z3.Bool(f"jb_{net}", context), z3.Bool(f"jt_{net}", context), min(columns), max(columns))
                shared = z3.Or(jumpers[net][0], jumpers[net][1])
                for contact in contacts:
                    solver.add(z3.Or(contact, shared))
                solver.add(z3.Implies(shared, z3.Or(contacts)))
                solver.add(z3.Not(z3.And(jumpers[net][0], jumpers[net][1])))
            else:
                solver.add(contacts[0])
        names = sorted(jumpers)
        for index, a in enumerate(names):
            for b in names[index + 1:]:
                _, _, low_a, high_a = jumpers[a]
                _, _, low_b, high_b = jumpers[b]
                if not (high_a < low_b or high_b < low_a):
                    solver.add(z3.Not(z3.And(jumpers[a][0], jumpers[b][0])))
                    solver.add(z3.Not(z3.And(jumpers[a][1], jumpers[b][1])))

        # no lone nodes, and enough Metal1 for the area rule
        for net in nets:
            for key in keys:
                if key[1] != self.rail_row(net):
                    solver.add(z3.Implies(used(net, key), z3.Or([used(net, other) for other in self.neighbours(*key)])))
            if net not in SUPPLIES:
                solver.add(z3.PbGe([(used(net, key), 1) for key in keys], 3))

        # one Via1 landing per pin on the site grid, one pin per column
        access, landing_nodes = {}, {}
        for net in problem.pins:
            for x in self.pad_sites():
                for i, row in enumerate(rows):
                    if not row.pad:
                        continue
                    literal = z3.Bool(f"a_{net}_{x}_{row.name}", context)
                    access[net, x, row.name] = literal
                    pad = self.pad_box(x, row)
                    touching = []
                    for k in self.positions:
                        for j, other in enumerate(rows):
                            gap = box_gap(pad, self.node_box(k, other))
                            if gap >= grid.m1_space:
                                continue
                            solver.add(z3.Implies(literal, z3.And([z3.Not(used(n, (k, j))) for n in nets if n != net])))
                            if j != i:
                                continue
                            if gap == 0:
                                touching.append(used(net, (k, j)))
                                landing_nodes.setdefault(literal, set()).add((k, j))
                            else:
                                inner = k - 1 if problem.x(k) > x else k + 1
                                solver.add(z3.Implies(z3.And(literal, used(net, (k, j))), used(net, (inner, j))))
                    solver.add(z3.Implies(literal, z3.Or(touching) if touching else z3.BoolVal(False, context)))
            solver.add(z3.PbEq([(literal, 1) for (pin, _, _), literal in access.items() if pin == net], 1))
        for x in self.pad_sites():
            sharing = [(literal, 1) for (_, site, _), literal in access.items() if site == x]
            if sharing:
                solver.add(z3.PbLe(sharing, 1))

        # a wire that is no contact, landing or rail tap runs on: it has two neighbours of its net
        anchors = self.anchors()
        for net in nets:
            options = {key for keys_ in anchors[net].values() for key in keys_}
            for key in keys:
                if key in options:
                    continue
                around = [(used(net, other), 1) for other in self.neighbours(*key)]
                around += [(literal, 1) for (pin, _, _), literal in access.items()
                           if pin == net and key in landing_nodes.get(literal, ())]
                solver.add(z3.Implies(used(net, key), z3.PbGe(around, 2)))

        # connectivity is added lazily: each round cuts the pieces of the last answer apart from the rest
        route = Route("UNKNOWN", rlimit=self.rlimit)
        spent = 0
        for round_number in range(1, self.rounds + 1):
            solver.set("rlimit", self.rlimit)
            result = solver.check()
            spent += 1
            if result == z3.unknown:
                route.status = "UNKNOWN"
                break
            if result == z3.unsat:
                route.status = "UNROUTABLE"
                break
            model = solver.model()
            nodes = {key: net for (net, key), variable in use.items() if z3.is_true(model.eval(variable))}
            cuts = self._cuts(nodes, used, jumpers, model, anchors)
            if not cuts:
                route.status = "ROUTED"
                route.nodes = {(k, rows[i].name): net for (k, i), net in nodes.items()}
                for net, (bottom, top_jumper, _, _) in jumpers.items():
                    if z3.is_true(model.eval(bottom)):
                        route.jumpers[net] = "bottom"
                    elif z3.is_true(model.eval(top_jumper)):
                        route.jumpers[net] = "top"
                for (net, x, row), literal in access.items():
                    if z3.is_true(model.eval(literal)):
                        route.pads[net] = (x, row)
                break
            for cut in cuts:
                solver.add(cut)
        route.rounds = spent
        return route

    def anchors(self):
        """Per net, the parts that must join its Metal1: each a set of grid nodes that can reach it."""
        rows, problem = self.rows, self.problem
        found = {net: {} for net in problem.nets}
        for index, (strip, net, positions, needed) in enumerate(problem.pieces):
            if needed:
                found[net]["diffusion", index] = [(k, i) for k in positions for i, row in enumerate(rows) if row.strip == strip]
        for k, net in problem.gates.items():
            found[net]["gate", k] = [(k, i) for i, row in enumerate(rows) if row.channel == "middle"]
        for net in found:
            if self.rail_row(net) is not None:
                found[net]["rail"] = [(k, self.rail_row(net)) for k in self.positions]
        return found

    def net_graph(self, nodes, net, parts, shared):
        """Metal1 nodes of a net and the parts they reach, linked by wires, contacts and a jumper."""
        members = {key for key, owner in nodes.items() if owner == net}
        graph = {item: set() for item in list(members) + list(parts)}
        for key in members:
            graph[key] |= {other for other in self.neighbours(*key) if other in members}
        for name, options in parts.items():
            for key in options:
                if key in members:
                    graph[name].add(key)
                    graph[key].add(name)
        if shared:
            gates = [name for name in parts if name[0] == "gate"]
            for name in gates:
                graph[name] |= set(gates) - {name}
        return graph

    def small_islands(self, nodes, net):
        """Pieces of Metal1 under the area rule; a piece on its own rail row joins the rail."""
        members = {key for key, owner in nodes.items() if owner == net}
        graph = {key: {other for other in self.neighbours(*key) if other in members} for key in members}
        return [island for island in groups(graph)
                if len(island) < 3 and not any(key[1] == self.rail_row(net) for key in island)]

    def _cuts(self, nodes, used, jumpers, model, anchors):
        cuts = []
        for net in self.problem.nets:
            parts = anchors[net]
            shared = net in jumpers and any(z3.is_true(model.eval(literal)) for literal in jumpers[net][:2])
            pieces = groups(self.net_graph(nodes, net, parts, shared))
            anchored = [piece for piece in pieces if any(item in parts for item in piece)]
            for piece in pieces:
                grid_nodes = {item for item in piece if item not in parts}
                border = {other for key in grid_nodes for other in self.neighbours(*key)} - piece
                for name in piece:
                    if name in parts:
                        border |= set(parts[name]) - piece
                outside = [used(net, key) for key in sorted(border)]
                if net in jumpers and not shared and any(name in parts and name[0] == "gate" for name in piece):
                    outside += list(jumpers[net][:2])
                if piece not in anchored:
                    cuts += [z3.Or([z3.Not(used(net, key))] + outside) for key in sorted(grid_nodes)]
                elif len(anchored) > 1:
                    cuts.append(z3.Or(outside) if outside else z3.BoolVal(False, self.context))

            # a Metal1 island must meet the area rule
            for island in self.small_islands(nodes, net):
                border = {other for key in island for other in self.neighbours(*key)} - island
                cuts.append(z3.Or([z3.Not(used(net, key)) for key in sorted(island)] +
                                  [used(net, key) for key in sorted(border)]))
        return cuts

    # the same rules again, on a finished answer, for pruning and for tests
    def problems(self, route):
        rows, problem, grid = self.rows, self.problem, self.grid
        index = {row.name: i for i, row in enumerate(rows)}
        nodes = {(k, index[name]): net for (k, name), net in route.nodes.items()}
        found = []
        for (k, i), net in nodes.items():
            other = nodes.get((k + 1, i))
            if other and other != net:
                found.append(f"{net} and {other} touch at {k},{rows[i].name}")

        # runs
        for i, row in enumerate(rows):
            for net in problem.nets:
                if not self.run_limited(net, i):
                    continue
                run = 0
                for k in self.positions:
                    run = run + 1 if nodes.get((k, i)) == net else 0
                    if run > self.longest:
                        found.append(f"{net} runs too long on {row.name}")
                        break

        # anchors and jumpers
        anchors = self.anchors()
        for net, parts in anchors.items():
            for name, options in parts.items():
                if name[0] == "gate" and route.jumpers.get(net):
                    continue
                if name != "rail" and not any(nodes.get(key) == net for key in options):
                    found.append(f"{net} does not reach its {name[0]} at {name[1]}")
            if route.jumpers.get(net) and not any(nodes.get(key) == net for name, options in parts.items()
                                                  if name[0] == "gate" for key in options):
                found.append(f"{net} has a jumper but no poly contact")
        spans = {}
        for net, side in route.jumpers.items():
            columns = [k for k, gate in problem.gates.items() if gate == net]
            for other, (other_side, low, high) in spans.items():
                if other_side == side and not (max(columns) < low or high < min(columns)):
                    found.append(f"jumpers of {net} and {other} overlap")
            spans[net] = (side, min(columns), max(columns))

        # connectivity through Metal1, contacts, poly and jumpers
        for net, parts in anchors.items():
            if len(groups(self.net_graph(nodes, net, parts, bool(route.jumpers.get(net))))) > 1:
                found.append(f"{net} is in pieces")
            for island in self.small_islands(nodes, net):
                found.append(f"{net} has a Metal1 island of {len(island)} nodes")

        # landings
        columns = {}
        for net in problem.pins:
            if net not in route.pads:
                found.append(f"pin {net} has no landing")
                continue
            x, name = route.pads[net]
            if x in columns:
                found.append(f"pins {net} and {columns[x]} share the column at {x}")
            columns[x] = net
            i = index[name]
            pad = self.pad_box(x, rows[i])
            touching = False
            for k in self.positions:
                for j, other in enumerate(rows):
                    owner = nodes.get((k, j))
                    gap = box_gap(pad, self.node_box(k, other))
                    if gap >= grid.m1_space or owner is None:
                        continue
                    if owner != net:
                        found.append(f"landing of {net} is too close to {owner} at {k},{other.name}")
                    elif j == i and gap == 0:
                        touching = True
                    elif j == i:
                        inner = k - 1 if problem.x(k) > x else k + 1
                        if nodes.get((inner, j)) != net:
                            found.append(f"landing of {net} leaves a notch at {k},{other.name}")
            if not touching:
                found.append(f"landing of {net} touches none of its Metal1")
        return found

    def tidy(self, route):
        """Drop Metal1 that nothing needs, then add diffusion contacts where they fit."""
        if route.status != "ROUTED":
            return route
        if self.problems(route):
            raise RouteError(f"the router's answer breaks its own rules: {'; '.join(self.problems(route))}")
        changed = True
        while changed:
            changed = False
            for key in sorted(route.nodes):
                net = route.nodes.pop(key)
                if self.problems(route):
                    route.nodes[key] = net
                else:
                    changed = True
        for strip, net, positions, needed in self.problem.pieces:
            if not needed:
                continue
            for k in positions:
                for row in self.rows:
                    if row.strip == strip and (k, row.name) not in route.nodes:
                        route.nodes[k, row.name] = net
                        if self.problems(route):
                            del route.nodes[k, row.name]
        return route
