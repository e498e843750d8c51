from dataclasses import dataclass

from ortools.sat.python import cp_model

SEED = 1
DETERMINISTIC_TIME = 20.0
SUPPLIES = ("VDD", "VSS")


class PlaceError(Exception):
    pass


@dataclass(frozen=True)
class Column:
    gate: str
    p: object
    p_flip: bool
    n: object
    n_flip: bool

    def sides(self, strip):
        device, flip = (self.p, self.p_flip) if strip == "p" else (self.n, self.n_flip)
        return (device.drain, device.source) if flip else (device.source, device.drain)


@dataclass
class Placement:
    columns: list
    breaks: list
    status: str = ""
    objective: int = 0

    @property
    def positions(self):
        return 2 * (len(self.columns) + sum(self.breaks)) + 1

    def slots(self):
        """For each x position, (gate net or None, {strip: diffusion net or None})."""
        slots = []
        for index, column in enumerate(self.columns):
            left = {strip: column.sides(strip)[0] for strip in "np"}
            right = {strip: column.sides(strip)[1] for strip in "np"}
            if index == 0:
                slots.append((None, left))
            elif self.breaks[index - 1]:
                slots.append((None, {strip: None for strip in "np"}))
                slots.append((None, left))
            slots.append((column.gate, {strip: None for strip in "np"}))
            slots.append((None, right))
        return slots

    def signature(self):
        return signature_of(self.slots())


def signature_of(slots):
    return tuple((gate, diffusion["n"], diffusion["p"]) for gate, diffusion in slots)


def devices_of(subckt, names=None):
    devices = [device for device in subckt.devices if names is None or device.name in names]
    if names is not None:
        missing = sorted(set(names) - {device.name for device in devices})
        if missing:
            raise PlaceError(f"{subckt.name}: the stage names devices that the schematic lacks: {', '.join(missing)}")
    pmos = [device for device in devices if device.kind == "pmos"]
    nmos = [device for device in devices if device.kind == "nmos"]
    gates = sorted({device.gate for device in devices})
    for gate in gates:
        count_p = sum(device.gate == gate for device in pmos)
        count_n = sum(device.gate == gate for device in nmos)
        if count_p != count_n:
            raise PlaceError(f"{subckt.name}: gate {gate} drives {count_p} PMOS and {count_n} NMOS; "
                             "the placer pairs every column")
    return pmos, nmos


class Placer:
    """CP-SAT model of one stage: pairing, order and flip of paired columns in two strips."""

    def __init__(self, pmos, nmos, half_pitch, edge, site):
        self.pmos, self.nmos = pmos, nmos
        self.count = len(pmos)
        self.half_pitch, self.edge, self.site = half_pitch, edge, site
        self.cuts = []
        nets = sorted({net for device in pmos + nmos for net in (device.drain, device.gate, device.source)})
        self.nets = nets
        self.net_id = {net: index for index, net in enumerate(nets)}
        self._build()

    def _build(self):
        model = cp_model.CpModel()
        count = self.count
        positions = range(count)
        self.at_p = {(i, p): model.NewBoolVar(f"atp{i}_{p}") for i in range(count) for p in positions}
        self.at_n = {(j, p): model.NewBoolVar(f"atn{j}_{p}") for j in range(count) for p in positions}
        for i in range(count):
            model.AddExactlyOne(self.at_p[i, p] for p in positions)
            model.AddExactlyOne(self.at_n[i, p] for p in positions)
        for p in positions:
            model.AddExactlyOne(self.at_p[i, p] for i in range(count))
            model.AddExactlyOne(self.at_n[j, p] for j in range(count))

        # a column pairs a PMOS and an NMOS of one gate net
        for i, device_p in enumerate(self.pmos):
            for j, device_n in enumerate(self.nmos):
                if device_p.gate != device_n.gate:
                    for p in positions:
                        model.AddBoolOr([self.at_p[i, p].Not(), self.at_n[j, p].Not()])

        self.flip_p = [model.NewBoolVar(f"fp{i}") for i in range(count)]
        self.flip_n = [model.NewBoolVar(f"fn{j}") for j in range(count)]

        # net literals per slot: gate at 2p+1, diffusion at 2p and 2p+2
        ids = range(len(self.nets))
        self.gate_is = {(p, k): model.NewBoolVar(f"g{p}_{k}") for p in positions for k in ids}
        self.left_is = {(s, p, k): model.NewBoolVar(f"l{s}{p}_{k}") for s in "np" for p in positions for k in ids}
        self.right_is = {(s, p, k): model.NewBoolVar(f"r{s}{p}_{k}") for s in "np" for p in positions for k in ids}
        for p in positions:
            model.AddExactlyOne(self.gate_is[p, k] for k in ids)
            for s in "np":
                model.AddExactlyOne(self.left_is[s, p, k] for k in ids)
                model.AddExactlyOne(self.right_is[s, p, k] for k in ids)
        for strip, devices, at, flips in (("p", self.pmos, self.at_p, self.flip_p), ("n", self.nmos, self.at_n, self.flip_n)):
            for i, device in enumerate(devices):
                for p in positions:
                    model.AddImplication(at[i, p], self.gate_is[p, self.net_id[device.gate]])
                    for flip, (left, right) in ((False, (device.source, device.drain)), (True, (device.drain, device.source))):
                        literal = flips[i] if flip else flips[i].Not()
                        model.AddBoolAnd([self.left_is[strip, p, self.net_id[left]],
                                          self.right_is[strip, p, self.net_id[right]]]).OnlyEnforceIf([at[i, p], literal])

        # a break exactly where facing diffusions differ in either strip
        self.breaks = [model.NewBoolVar(f"b{p}") for p in range(count - 1)]
        for p in range(count - 1):
            same = {}
            for s in "np":
                same[s] = model.NewBoolVar(f"same{s}{p}")
                pairs = []
                for k in ids:
                    both = model.NewBoolVar(f"both{s}{p}_{k}")
                    right, left = self.right_is[s, p, k], self.left_is[s, p + 1, k]
                    model.AddImplication(both, right)
                    model.AddImplication(both, left)
                    model.AddBoolOr([right.Not(), left.Not(), both])
                    model.AddImplication(both, same[s])
                    pairs.append(both)
                model.AddBoolOr(pairs + [same[s].Not()])
                model.AddBoolOr([same[s], self.breaks[p]])
            model.AddBoolOr([same["n"].Not(), same["p"].Not(), self.breaks[p].Not()])

        # width in sites, then the summed span of signal nets
        breaks = sum(self.breaks)
        self.sites = model.NewIntVar(0, 1000, "sites")
        model.Add(self.sites * self.site >= 2 * self.edge + self.half_pitch * 2 * (count + breaks))
        spans = []
        for net in self.nets:
            if net in SUPPLIES:
                continue
            k = self.net_id[net]
            low = model.NewIntVar(0, 2 * count, f"lo_{net}")
            high = model.NewIntVar(0, 2 * count, f"hi_{net}")
            for p in positions:
                for slot, literals in ((2 * p + 1, [self.gate_is[p, k]]),
                                       (2 * p, [self.left_is[s, p, k] for s in "np"]),
                                       (2 * p + 2, [self.right_is[s, p, k] for s in "np"])):
                    for literal in literals:
                        model.Add(low <= slot).OnlyEnforceIf(literal)
                        model.Add(high >= slot).OnlyEnforceIf(literal)
            spans.append(high - low)
        self.span_weight = 1 + 4 * count * len(self.nets)
        model.Minimize(self.sites * self.span_weight + sum(spans))
        self.model = model

    def cut(self, placement):
        """Forbid the net sequence of a placement and of its mirror image."""
        for columns in (placement.columns, list(reversed([self._flipped(column) for column in placement.columns]))):
            literals = []
            for p, column in enumerate(columns):
                literals.append(self.gate_is[p, self.net_id[column.gate]])
                for s in "np":
                    left, right = column.sides(s)
                    literals.append(self.left_is[s, p, self.net_id[left]])
                    literals.append(self.right_is[s, p, self.net_id[right]])
            self.model.AddBoolOr([literal.Not() for literal in literals])
            self.cuts.append(tuple(literals))

    @staticmethod
    def _flipped(column):
        return Column(column.gate, column.p, not column.p_flip, column.n, not column.n_flip)

    def solve(self):
        solver = cp_model.CpSolver()
        solver.parameters.num_workers = 1
        solver.parameters.random_seed = SEED
        solver.parameters.max_deterministic_time = DETERMINISTIC_TIME
        status = solver.Solve(self.model)
        name = solver.StatusName(status)
        if status not in (cp_model.OPTIMAL, cp_model.FEASIBLE):
            return None, name
        columns = []
        for p in range(self.count):
            i = next(i for i in range(self.count) if solver.Value(self.at_p[i, p]))
            j = next(j for j in range(self.count) if solver.Value(self.at_n[j, p]))
            columns.append(Column(self.pmos[i].gate, self.pmos[i], bool(solver.Value(self.flip_p[i])),
                                  self.nmos[j], bool(solver.Value(self.flip_n[j]))))
        breaks = [bool(solver.Value(b)) for b in self.breaks]
        placement = Placement(columns, breaks, name, int(solver.ObjectiveValue()))
        return placement, name
