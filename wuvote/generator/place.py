from dataclasses import dataclass, field

from ortools.sat.python import cp_model

from .cellmodel import CONTACTED, SUPPLIES, UNCONTACTED, Column, end, gap_kind, pitch, signature

SEED = 1
DETERMINISTIC_TIME = 20.0
TIE_BREAK_TIME = 2.0


class PlaceError(Exception):
    pass


@dataclass
class Placement:
    """The columns of one stage, left to right, and the gaps between them."""
    stage: str
    columns: list
    gaps: list
    width: int = 0
    span: int = 0
    status: str = ""
    solves: list = field(default_factory=list)
    held: frozenset = frozenset()       # the cut sequences in force when it was solved

    def key(self):
        return tuple(column.key() for column in self.columns)

    def signatures(self):
        return tuple(signature(column) for column in self.columns)


@dataclass(frozen=True)
class Cut:
    """A sequence of column signatures that z3 proved unroutable, with the stage's gaps as
    drawn and the width in sites at which it did so. Columns are one order that has it."""
    signatures: tuple
    gaps: tuple
    sites: int = None
    columns: tuple = field(default=(), compare=False)


def candidates(stage):
    """Every column a stage may use: a P and an N finger on one gate net, a declared
    split pair, or one finger alone."""
    pmos = [finger for finger in stage.fingers if finger.kind == "pmos"]
    nmos = [finger for finger in stage.fingers if finger.kind == "nmos"]
    splits = {tuple(pair) for pair in stage.splits}
    found = []
    for p in pmos:
        for n in nmos:
            if n.length != p.length:
                continue
            if n.gate == p.gate or (n.gate, p.gate) in splits:
                found.append((n, p))
    # a finger stands alone only where its gate net cannot pair every finger
    paired = {finger for pair in found for finger in pair}
    balanced = {net for net in {finger.gate for finger in stage.fingers}
                if sum(f.gate == net for f in pmos) == sum(f.gate == net for f in nmos)}
    found += [(None, p) for p in pmos if p not in paired or p.gate not in balanced]
    found += [(n, None) for n in nmos if n not in paired or n.gate not in balanced]
    return found


def orientations(pair):
    n, p = pair
    return [Column(n, p, n_flip, p_flip)
            for n_flip in ((False, True) if n else (False,))
            for p_flip in ((False, True) if p else (False,))]


class Placer:
    """CP-SAT model of one stage: columns as nodes of a circuit through a depot, arcs
    costing the true gate pitch, and pairing chosen by which columns are used."""

    def __init__(self, stage, grid, inner, time_limit=DETERMINISTIC_TIME):
        self.stage, self.grid, self.inner = stage, grid, inner
        self.time_limit = time_limit
        self.pairs = candidates(stage)
        self.nodes = [column for pair in self.pairs for column in orientations(pair)]
        self.rank = {column.key(): index for index, column in
                     enumerate(sorted(self.nodes, key=lambda column: column.key()))}
        self.cuts = []
        self.at, self.signature_at, self.forbidden = None, {}, {}
        self.in_force = None
        self._build()

    def cost(self, left, right):
        return pitch(gap_kind(left, right, self.inner), left, right, self.grid)

    def _build(self):
        model = cp_model.CpModel()
        nodes, count = self.nodes, len(self.nodes)
        depot = count
        self.used = [model.NewBoolVar(f"used{index}") for index in range(count)]
        for finger in self.stage.fingers:
            model.AddExactlyOne(self.used[index] for index, column in enumerate(nodes) if finger in column.fingers)

        arcs, self.arc = [], {}
        for index in range(count):
            arcs.append((index, index, self.used[index].Not()))
        limit = sum(end(column, self.grid) for column in nodes) * 2 + 4 * self.grid.half_pitch * count
        self.x = [model.NewIntVar(0, limit, f"x{index}") for index in range(count)]
        width_terms = []
        for index, column in enumerate(nodes):
            first = model.NewBoolVar(f"first{index}")
            last = model.NewBoolVar(f"last{index}")
            arcs.append((depot, index, first))
            arcs.append((index, depot, last))
            self.arc[depot, index] = first
            self.arc[index, depot] = last
            model.Add(self.x[index] == end(column, self.grid)).OnlyEnforceIf(first)
            width_terms.append((end(column, self.grid), first))
            width_terms.append((end(column, self.grid), last))
        for a, left in enumerate(nodes):
            for b, right in enumerate(nodes):
                if a == b or set(left.fingers) & set(right.fingers):
                    continue
                literal = model.NewBoolVar(f"arc{a}_{b}")
                arcs.append((a, b, literal))
                self.arc[a, b] = literal
                cost = self.cost(left, right)
                model.Add(self.x[b] == self.x[a] + cost).OnlyEnforceIf(literal)
                width_terms.append((cost, literal))
        model.AddCircuit(arcs)
        self.width = sum(cost * literal for cost, literal in width_terms)

        # net spans over the gate centres of the columns that touch each net
        spans = []
        nets = sorted({net for finger in self.stage.fingers for net in (finger.drain, finger.gate, finger.source)}
                      - set(SUPPLIES))
        for net in nets:
            touching = [index for index, column in enumerate(nodes)
                        if any(net in (finger.drain, finger.gate, finger.source) for finger in column.fingers)]
            if len(touching) < 2:
                continue
            low = model.NewIntVar(0, limit, f"lo_{net}")
            high = model.NewIntVar(0, limit, f"hi_{net}")
            for index in touching:
                model.Add(low <= self.x[index]).OnlyEnforceIf(self.used[index])
                model.Add(high >= self.x[index]).OnlyEnforceIf(self.used[index])
            spans.append(high - low)
        self.span = sum(spans)
        self.weight = 1 + 4 * self.grid.half_pitch * len(self.nodes) * max(1, len(self.stage.fingers))
        self.model = model

    def _positions(self):
        """at[node][k] holds where a node is the k-th column; built on the first cut only, so
        an uncut stage solves the model it always did."""
        if self.at is not None:
            return self.at
        model, count = self.model, len(self.nodes)
        self.places = len(self.stage.fingers)
        self.at = [[model.NewBoolVar(f"at{index}_{k}") for k in range(self.places)] for index in range(count)]
        position = [sum(k * literal for k, literal in enumerate(row)) for row in self.at]
        for index in range(count):
            model.Add(sum(self.at[index]) == self.used[index])
        for (a, b), literal in self.arc.items():
            if b == count:
                continue
            if a == count:
                model.Add(position[b] == 0).OnlyEnforceIf(literal)
            else:
                model.Add(position[b] == position[a] + 1).OnlyEnforceIf(literal)
        return self.at

    def _signature_at(self, k, sign):
        """True where the k-th column has the given signature."""
        if (k, sign) not in self.signature_at:
            literal = self.model.NewBoolVar(f"sig{k}_{len(self.signature_at)}")
            self.model.Add(sum(self.at[index][k] for index, column in enumerate(self.nodes)
                               if signature(column) == sign) == literal)
            self.signature_at[k, sign] = literal
        return self.signature_at[k, sign]

    def forbid(self, signatures):
        """The literal under which no order with this sequence of column signatures is placed.
        The natural gaps follow from the signatures, so they need no term of their own."""
        if signatures in self.forbidden:
            return self.forbidden[signatures]
        at = self._positions()
        active = self.model.NewBoolVar(f"cut{len(self.forbidden)}")
        self.forbidden[signatures] = active
        if len(signatures) > self.places:
            return active
        clause = [self._signature_at(k, sign).Not() for k, sign in enumerate(signatures)]
        if len(signatures) < self.places:
            longer = self.model.NewBoolVar(f"longer{len(self.forbidden)}")
            self.model.Add(sum(row[len(signatures)] for row in at) == longer)
            clause.append(longer)
        self.model.AddBoolOr(clause).OnlyEnforceIf(active)
        return active

    def cut(self, placement, sites=None, gaps=None):
        """Forbid every order with the placement's column signatures, and its mirror image,
        at the width and drawn gaps given (the placement's own gaps if none). A cut only
        removes orders, so the cost of an optimal order bounds every later answer from below
        while the cuts it was solved under stay in force, which shortens CP-SAT's proof."""
        gaps = tuple(placement.gaps if gaps is None else gaps)
        mirror = tuple(column.mirrored() for column in reversed(placement.columns))
        forms = [Cut(placement.signatures(), gaps, sites, tuple(placement.columns)),
                 Cut(tuple(signature(column) for column in mirror), tuple(reversed(gaps)), sites, mirror)]
        for form in forms:
            self.forbid(form.signatures)
            if form not in self.cuts:
                self.cuts.append(form)
        if placement.status == "OPTIMAL":
            under = [self.forbid(signatures) for signatures in sorted(placement.held)]
            self.model.Add(self.width * self.weight + self.span
                           >= placement.width * self.weight + placement.span).OnlyEnforceIf(under)

    def _solver(self, limit):
        solver = cp_model.CpSolver()
        solver.parameters.num_workers = 1
        solver.parameters.random_seed = SEED
        solver.parameters.max_deterministic_time = limit
        # probing takes longer than the search on these small circuits, and the optimum it
        # proves is the same
        solver.parameters.cp_model_probing_level = 0
        return solver

    def _order(self, solver):
        depot = len(self.nodes)
        order, current = [], depot
        while True:
            following = [b for (a, b), literal in self.arc.items() if a == current and solver.Value(literal)]
            if not following or following[0] == depot:
                return order
            current = following[0]
            order.append(current)

    def hold(self, signatures):
        """Keep only these cut sequences in force for the following solves."""
        self.in_force = frozenset(signatures)

    def solve(self):
        """Width first, then the summed net spans, then the lexicographically least order,
        with the cuts in force (every cut unless hold has chosen)."""
        held = frozenset(form.signatures for form in self.cuts) if self.in_force is None else self.in_force
        for signatures in held:
            self.forbid(signatures)
        model = self.model.Clone()
        for signatures, literal in self.forbidden.items():
            model.Add(model.GetBoolVarFromProtoIndex(literal.Index()) == (signatures in held))
        statuses = []
        solver = self._solver(self.time_limit)
        model.Minimize(self.width * self.weight + self.span)
        status = solver.Solve(model)
        statuses.append(solver.StatusName(status))
        if status not in (cp_model.OPTIMAL, cp_model.FEASIBLE):
            return None, statuses

        # tie-break on a copy, fixing width and span and then each position in turn
        tied = model.Clone()
        tied.ClearObjective()
        tied.Add(self.width == int(solver.Value(self.width)))
        tied.Add(self.span == int(solver.Value(self.span)))
        order = self._order(solver)
        previous = len(self.nodes)
        for _ in range(len(order)):
            choices = [(b, literal) for (a, b), literal in self.arc.items() if a == previous and b != len(self.nodes)]
            tied.Minimize(sum(self.rank[self.nodes[b].key()] * tied.GetBoolVarFromProtoIndex(literal.Index())
                              for b, literal in choices))
            solver = self._solver(TIE_BREAK_TIME)
            result = solver.Solve(tied)
            statuses.append(solver.StatusName(result))
            if result not in (cp_model.OPTIMAL, cp_model.FEASIBLE):
                return None, statuses
            chosen = next(b for b, literal in choices if solver.Value(literal))
            tied.Add(tied.GetBoolVarFromProtoIndex(self.arc[previous, chosen].Index()) == 1)
            previous = chosen
        order = self._order(solver)
        columns = [self.nodes[index] for index in order]
        gaps = [gap_kind(a, b, self.inner) for a, b in zip(columns, columns[1:])]
        placement = Placement(self.stage.name, columns, gaps, width=int(solver.Value(self.width)),
                              span=int(solver.Value(self.span)),
                              status="OPTIMAL" if all(s == "OPTIMAL" for s in statuses) else statuses[0],
                              solves=statuses, held=held)
        return placement, statuses


def joined(placements, inner, grid, room=None):
    """The cell's columns left to right with every gap, stages abutting where their facing
    diffusions agree. Given the room of a wider cell, uncontacted gaps are widened to the
    contacted pitch from the left while they fit, so the gates beside them can take a contact."""
    columns, gaps, stages = [], [], []
    for placement, mirror in zip(placements, facing(placements, inner, grid)):
        placed = [column.mirrored() for column in reversed(placement.columns)] if mirror else placement.columns
        inside = list(reversed(placement.gaps)) if mirror else placement.gaps
        if columns:
            gaps.append(gap_kind(columns[-1], placed[0], inner))
        columns += placed
        gaps += inside
        stages += [placement.stage] * len(placed)
    if room is not None:
        extent = extent_of(columns, gaps, grid)
        for index, gap in enumerate(gaps):
            step = 2 * grid.half_pitch - grid.poly - grid.rules["Gat_b"]
            if gap == UNCONTACTED and extent + step <= room:
                gaps[index] = CONTACTED
                extent += step
    xs = []
    for index, column in enumerate(columns):
        if index == 0:
            xs.append(end(column, grid))
        else:
            xs.append(xs[-1] + pitch(gaps[index - 1], columns[index - 1], column, grid))
    extent = xs[-1] + end(columns[-1], grid)
    return columns, gaps, stages, xs, extent


def stage_gaps(placements, inner, grid, room=None):
    """The gaps inside each stage as joined draws them, in the stage's own order."""
    gaps = joined(placements, inner, grid, room)[1]
    found, start = [], 0
    for placement, mirror in zip(placements, facing(placements, inner, grid)):
        inside = gaps[start:start + len(placement.columns) - 1]
        found.append(tuple(reversed(inside)) if mirror else tuple(inside))
        start += len(placement.columns)
    return found


def held(placer, placements, index, inner, grid, sites):
    """The cut sequences of one stage in force beside the other stages' orders: those cut at
    this width whose order would be drawn here with the gaps it was cut at."""
    found = set()
    for form in placer.cuts:
        if form.sites != sites:
            continue
        columns = list(form.columns)
        trial = list(placements)
        trial[index] = Placement(placer.stage.name, columns,
                                 [gap_kind(a, b, inner) for a, b in zip(columns, columns[1:])])
        if stage_gaps(trial, inner, grid, sites * grid.site)[index] == form.gaps:
            found.add(form.signatures)
    return frozenset(found)


def covered(placer, placement, gaps, sites):
    """Whether a cut at this width already holds the order as drawn."""
    return any(form.sites == sites and form.signatures == placement.signatures() and form.gaps == tuple(gaps)
               for form in placer.cuts)


def facing(placements, inner, grid):
    """Whether to mirror each stage, so that the cell is narrowest where stages meet; of
    equal choices the one mirroring fewest stages, then the lexicographically least, is taken."""
    states = {False: (0, 0, (False,)), True: (0, 1, (True,))}
    for before, placement in zip(placements, placements[1:]):
        following = {}
        for mirror in (False, True):
            first = placement.columns[-1].mirrored() if mirror else placement.columns[0]
            options = []
            for mirrored, (cost, count, path) in states.items():
                last = before.columns[0].mirrored() if mirrored else before.columns[-1]
                join = pitch(gap_kind(last, first, inner), last, first, grid)
                options.append((cost + join, count + mirror, path + (mirror,)))
            following[mirror] = min(options)
        states = following
    return min(states.values())[2]


def extent_of(columns, gaps, grid):
    inside = sum(pitch(gap, a, b, grid) for gap, a, b in zip(gaps, columns, columns[1:]))
    return end(columns[0], grid) + inside + end(columns[-1], grid)
