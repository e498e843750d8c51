import math
from dataclasses import dataclass, field

import z3

from .geometry import M1, clash, span

RLIMIT = 50_000_000
ROUNDS = 10
LANDINGS = 2


class RouteError(Exception):
    pass


@dataclass
class Route:
    status: str                                     # ROUTED, UNROUTABLE or UNKNOWN
    chosen: list = field(default_factory=list)      # names of the features drawn
    trunks: dict = field(default_factory=dict)      # net -> (track, left x, right x)
    rounds: int = 0
    stopped: str = ""                               # why the shortening rounds ended
    rlimit: int = RLIMIT
    work: int = 0                                   # z3's rlimit count over every round
    length: int = 0
    core: list = field(default_factory=list)        # stages (or with explain, steps) in the unsat core
    landings: dict = field(default_factory=dict)    # pin -> site columns of its landings
    short: int = 0                                  # pins with fewer landings than asked for


def least_gap(dy, space):
    """Least horizontal gap that keeps two boxes a space apart when they are dy apart vertically."""
    if dy >= space:
        return 0
    if dy <= 0:
        return space
    return math.isqrt(space * space - dy * dy - 1) + 1


def overlap_area(first, second):
    x = min(first.right, second.right) - max(first.left, second.left)
    y = min(first.top, second.top) - max(first.bottom, second.bottom)
    return x * y if x > 0 and y > 0 else 0


def any_of(context, literals):
    """A disjunction built straight through the C API, which is many times faster than
    z3.Or on the tens of thousands of short clauses a cell needs."""
    if len(literals) == 1:
        return literals[0]
    args = (z3.Ast * len(literals))()
    for index, item in enumerate(literals):
        args[index] = item.as_ast()
    return z3.BoolRef(z3.Z3_mk_or(context.ref(), len(literals), args), context)


class Negations:
    """Negated literals, made once each and found by the identity of the literal."""

    def __init__(self, context):
        self.context, self.found = context, {}

    def pair(self, item, negated):
        self.found[id(item)] = negated
        self.found[id(negated)] = item

    def __call__(self, item):
        if id(item) not in self.found:
            self.pair(item, z3.BoolRef(z3.Z3_mk_not(self.context.ref(), item.as_ast()), self.context))
        return self.found[id(item)]


class Extent:
    """A trunk end chosen from a few x positions, in order encoding: at[k] is true when
    the end lies at or left of places[k]."""

    def __init__(self, solver, name, places, context, true, false, negate):
        self.places = places
        self.true, self.false = true, false
        self.at = [z3.Bool(f"{name}<={x}", context) for x in places[:-1]] + [true]
        self.not_at = [negate(item) for item in self.at[:-1]] + [false]
        for a, b in zip(self.not_at, self.at[1:-1]):
            solver.add(z3.Or(a, b))

    def index_below(self, x):
        """Last place strictly left of x, or None."""
        found = [k for k, place in enumerate(self.places) if place < x]
        return found[-1] if found else None

    def below(self, x):
        """The end lies strictly left of x."""
        k = self.index_below(x)
        return self.false if k is None else self.at[k]

    def above(self, x):
        """The end lies strictly right of x."""
        k = self.index_below(x + 1)
        return self.true if k is None else self.not_at[k]

    def weights(self):
        return [(self.at[k], self.places[k + 1] - self.places[k]) for k in range(len(self.places) - 1)]


class Labelled:
    """A solver whose constraints are assumed under tags: the stages whose order they depend
    on, so an unroutable cell names the stages in its unsat core, or with explain the step
    that added them."""

    def __init__(self, context, explain):
        self.solver = z3.Solver(ctx=context)
        self.solver.set("core.minimize", True)
        self.context, self.explain = context, explain
        self.label = "setup"
        self.tags = ()
        self.literals, self.guards = {}, {}

    def guard(self, tag):
        if tag not in self.literals:
            self.literals[tag] = z3.Bool(f"tag {tag}", self.context)
            self.guards[tag] = z3.Not(self.literals[tag])
        return self.guards[tag]

    def add(self, constraint):
        tags = [self.label] if self.explain else [tag for tag in self.tags if tag]
        if tags:
            constraint = any_of(self.context, [self.guard(tag) for tag in tags] + [constraint])
        z3.Z3_solver_assert(self.context.ref(), self.solver.solver, constraint.as_ast())

    def check(self):
        return self.solver.check(*self.literals.values())

    def core(self):
        return sorted(str(item)[len("tag "):] for item in self.solver.unsat_core())


class Router:
    """z3 chooses a track and an extent for each net's trunk, the contact rows of each
    diffusion, a contact or runner for each gate and the pins' landings. The shapes and
    which of them clash come from the geometry."""

    def __init__(self, geometry, rlimit=RLIMIT, rounds=ROUNDS, explain=False, landings=LANDINGS):
        self.geometry, self.rlimit, self.rounds, self.explain = geometry, rlimit, rounds, explain
        self.landings = landings
        self.space = geometry.grid.m1_space
        self.half = geometry.grid.m1_width // 2
        self.features = []
        for feature in geometry.features:
            if geometry.static_ok(feature):
                self.features.append(feature)
            elif feature.fixed:
                raise RouteError(f"{feature.name} breaks a rule on its own")

    def solve(self):
        geometry = self.geometry
        context = z3.Context()
        solver = Labelled(context, self.explain)
        true, false = z3.BoolVal(True, context), z3.BoolVal(False, context)
        negate = Negations(context)
        negate.pair(true, false)

        def is_true(item):
            return item is true

        def is_false(item):
            return item is false
        literal = {f.name: true if f.fixed else z3.Bool(f.name, context) for f in self.features}
        spans = {f.name: span(f) for f in self.features}
        by_kind = {}
        for feature in self.features:
            by_kind.setdefault(feature.kind, []).append(feature)

        # trunks: a track and two ends for each net
        nets = geometry.connected
        tracks = geometry.tracks
        on, left, right = {}, {}, {}
        for net in nets:
            solver.label, solver.tags = f"trunk {net}", ()
            on[net] = {track.name: z3.Bool(f"on {net} {track.name}", context) for track in tracks}
            solver.add(z3.PbEq([(on[net][track.name], 1) for track in tracks], 1))
            places = sorted({f.x for f in self.features if f.net == net and f.x is not None})
            left[net] = Extent(solver, f"left {net}", places, context, true, false, negate)
            right[net] = Extent(solver, f"right {net}", places, context, true, false, negate)
            for k in range(len(places)):
                solver.add(z3.Implies(right[net].at[k], left[net].at[k]))
            for track in tracks:
                if not track.run_limit:
                    continue
                reach = track.run_limit - 2 * self.half
                for i, x in enumerate(places):
                    beyond = [k for k, other in enumerate(places) if other - x > reach]
                    if beyond:
                        solver.add(z3.Or(z3.Not(on[net][track.name]), z3.Not(left[net].at[i]),
                                         right[net].below(places[beyond[0]])))

        # a net of gates alone has no strap, so its trunk carries the Metal1 area rule
        # (M1.d is an area in um2, recorded through the same conversion as a length)
        least = geometry.rules["M1_d"] * 1000 // (2 * self.half) - 2 * self.half
        for net in nets:
            if any(t.net == net and t.kind == "diffusion" for t in geometry.terminals):
                continue
            solver.label, solver.tags = f"trunk {net}", ()
            for k, x in enumerate(right[net].places):
                solver.add(z3.Or(negate(right[net].at[k]), left[net].below(x - least + 1)))

        def covers(net, x):
            return z3.And(z3.Not(left[net].above(x)), z3.Not(right[net].below(x)))

        for feature in self.features:
            if not feature.fixed and feature.net not in on and feature.kind in ("branch", "landing", "runner"):
                solver.add(z3.Not(literal[feature.name]))

        # diffusions: one choice of contact rows each, on the trunk
        straps, branched = {}, {}
        for feature in by_kind.get("strap", []):
            straps.setdefault(feature.terminal, []).append(feature)
        for feature in by_kind.get("branch", []):
            if not feature.option:
                branched.setdefault(feature.terminal, []).append(feature)
        for terminal in geometry.terminals:
            if terminal.kind != "diffusion":
                continue
            solver.label = f"terminal {terminal.name}"
            solver.tags = (geometry.stages[terminal.column],)
            options = straps.get(terminal.name, [])
            solver.add(z3.PbEq([(literal[f.name], 1) for f in options], 1) if options else false)
            if terminal.net not in on:
                continue
            rows = {y for f in options for y in f.rows}
            for track in tracks:
                if track.y in rows:
                    holding = [literal[f.name] for f in options if track.y in f.rows]
                    solver.add(z3.Implies(on[terminal.net][track.name],
                                          z3.And(z3.Or(holding) if holding else false, covers(terminal.net, terminal.x))))
                    continue
                rising = [f for f in branched.get(terminal.name, []) if f.track == track.name]
                solver.add(z3.Implies(on[terminal.net][track.name],
                                      z3.Or([literal[f.name] for f in rising]) if rising else false))
                if len(rising) > 1:
                    solver.add(z3.PbLe([(literal[f.name], 1) for f in rising], 1))
                for f in rising:
                    holding = [literal[o.name] for o in options if f.rows[0] in o.rows]
                    solver.add(z3.Implies(literal[f.name], z3.And(on[terminal.net][track.name],
                                                                  covers(terminal.net, f.x),
                                                                  z3.Or(holding) if holding else false)))

        # gates: a contact of their own or a runner to one
        contacts = {}
        for feature in by_kind.get("contact", []):
            contacts.setdefault(feature.terminal, []).append(feature)
        runners = by_kind.get("runner", [])
        for terminal in geometry.terminals:
            if terminal.kind != "gate":
                continue
            solver.label = f"terminal {terminal.name}"
            solver.tags = (geometry.stages[terminal.column],)
            own = [literal[f.name] for f in contacts.get(terminal.name, [])]
            shared = [literal[r.name] for r in runners if terminal.name in r.terminal]
            if own:
                solver.add(z3.PbLe([(item, 1) for item in own], 1))
            solver.add(z3.Or(own + shared) if own + shared else false)
            for feature in contacts.get(terminal.name, []):
                solver.add(z3.Implies(literal[feature.name], covers(terminal.net, feature.x)))
        for runner in runners:
            solver.label, solver.tags = f"runner {runner.net}", runner.stages
            reached = [literal[f.name] for name in runner.terminal for f in contacts.get(name, [])]
            solver.add(z3.Implies(literal[runner.name], z3.Or(reached) if reached else false))

        # branches: drawn exactly when their contact or diffusion leads to the trunk's track
        solver.label = "branches"
        names = {f.name for f in self.features}
        for feature in by_kind.get("branch", []):
            if feature.net not in on:
                continue
            if not feature.option:
                continue
            solver.label, solver.tags = f"branches {feature.terminal}", feature.stages
            options = [literal[name] for name in feature.option if name in names]
            reason = z3.And(z3.Or(options), on[feature.net][feature.track]) if options else false
            solver.add(literal[feature.name] == reason)
        led = {}
        for feature in by_kind.get("branch", []):
            for name in feature.option or [feature.terminal]:
                led.setdefault(name, set()).add(feature.track)
        for feature in by_kind.get("contact", []):
            if feature.net not in on:
                continue
            solver.tags = feature.stages
            level = feature.shapes[M1][0]
            centre = (level.bottom + level.top) // 2
            for track in tracks:
                if track.y != centre and track.name not in led.get(feature.name, set()):
                    solver.add(z3.Not(z3.And(literal[feature.name], on[feature.net][track.name])))

        # pins: a landing or more on distinct site columns, each on its net's Metal1; a pin with
        # fewer than the landings asked for costs dear in the shortening rounds
        served = {}
        for net in geometry.pins:
            solver.label, solver.tags = f"pin {net}", ()
            landings = [f for f in by_kind.get("landing", []) if f.net == net]
            for landing in landings:
                # a landing off a track that allows one sits on other Metal1 of its net
                pad = landing.shapes[M1][0]
                under = [literal[f.name] for f in self.features
                         if f.net == net and f.kind != "landing"
                         and any(overlap_area(shape, pad) > 0 for shape in f.shapes.get(M1, []))]
                track = next(t for t in tracks if t.name == landing.track)
                trunk = [z3.And(on[net][landing.track], covers(net, landing.x))] if track.landing else []
                solver.add(z3.Implies(literal[landing.name], z3.Or(trunk + under) if trunk + under else false))
            for x in sorted({landing.x for landing in landings}):
                solver.add(z3.PbLe([(literal[l.name], 1) for l in landings if l.x == x], 1))
            solver.add(z3.PbGe([(literal[l.name], 1) for l in landings], 1))
            served[net] = z3.Bool(f"served {net}", context)
            solver.add(z3.Implies(served[net], z3.PbGe([(literal[l.name], 1) for l in landings], self.landings)))

        # clashes between shapes of fixed extent
        solver.label = "clashes"
        ordered = sorted(self.features, key=lambda feature: spans[feature.name][0])
        for index, first in enumerate(ordered):
            high = spans[first.name][1]
            for second in ordered[index + 1:]:
                if spans[second.name][0] > high + self.space:
                    break
                if first.fixed and second.fixed:
                    if clash(first, second, geometry.rules):
                        raise RouteError(f"{first.name} and {second.name} clash in the fixed layout")
                    continue
                if first.terminal and first.terminal == second.terminal and first.kind == second.kind:
                    continue
                if clash(first, second, geometry.rules):
                    solver.label = "clash " + "/".join(sorted((first.net, second.net)))
                    solver.tags = tuple(sorted(set(first.stages) | set(second.stages)))
                    solver.add(any_of(context, [negate(literal[f.name]) for f in (first, second) if not f.fixed]))

        # trunks against shapes of fixed extent
        for net in nets:
            solver.label = f"trunk clashes {net}"
            for track in tracks:
                band = (track.y - self.half, track.y + self.half)
                seen = set()
                for feature in self.features:
                    solver.tags = feature.stages
                    for shape in feature.shapes.get(M1, []):
                        for condition in self._trunk_clash(net, feature.net, left[net], right[net], band, shape):
                            key = (feature.name, tuple(item.get_id() for item in condition))
                            if key in seen or any(is_false(item) for item in condition):
                                continue
                            seen.add(key)
                            items = [on[net][track.name], literal[feature.name]] + condition
                            solver.add(any_of(context, [negate(item) for item in items if not is_true(item)]))

        # trunks on one track keep a space apart
        solver.label, solver.tags = "trunks apart", ()
        reach = 2 * self.half + self.space
        for index, a in enumerate(nets):
            for b in nets[index + 1:]:
                for track in tracks:
                    first = z3.Bool(f"{a} before {b} on {track.name}", context)
                    for p, q, order in ((a, b, first), (b, a, z3.Not(first))):
                        for x in right[p].places:
                            # p's right end at or beyond x puts q's left end at or beyond x + reach
                            items = [negate(on[a][track.name]), negate(on[b][track.name]), negate(order),
                                     right[p].below(x), negate(left[q].below(x + reach))]
                            items = [item for item in items if not is_false(item)]
                            if not any(is_true(item) for item in items):
                                solver.add(any_of(context, items))

        # solve, then serve more pins with a second landing, then shorten trunks and
        # branches, for a bounded number of rounds in all
        solver.label, solver.tags = "setup", ()
        terms = []
        for net in nets:
            terms += [(item, weight) for item, weight in left[net].weights()]
            terms += [(negate(item), weight) for item, weight in right[net].weights()]
        terms += [(literal[f.name], branch_length(f)) for f in by_kind.get("branch", []) if not f.fixed]
        short = [(negate(item), 1) for item in served.values()]
        route = Route("UNKNOWN", rlimit=self.rlimit)
        best, goal = None, "route"
        for round_number in range(1, self.rounds + 1):
            solver.solver.set("rlimit", self.rlimit)
            result = solver.check()
            route.rounds = round_number
            statistics = solver.solver.statistics()
            # z3 keeps one running count for the solver, so the last one covers every round
            if "rlimit count" in statistics.keys():
                route.work = int(statistics.get_key_value("rlimit count"))
            if result == z3.unknown and best is not None:
                route.stopped = "rlimit"
                break
            if result == z3.sat:
                best = solver.solver.model()
                route.length = sum(w for item, w in terms if z3.is_true(best.eval(item, model_completion=True)))
                route.short = sum(1 for item, _ in short if z3.is_true(best.eval(item, model_completion=True)))
            elif best is None:
                route.status = "UNROUTABLE" if result == z3.unsat else "UNKNOWN"
                if result == z3.unsat:
                    route.core = solver.core()
                return route
            else:
                solver.solver.pop()
                if goal == "length":
                    route.stopped = "proven"
                    break
            if goal != "length" and (result == z3.unsat or route.short == 0):
                goal = "length"
                solver.solver.add(z3.PbLe(short, route.short) if short else z3.BoolVal(True, context))
            elif goal == "route":
                goal = "landings"
            solver.solver.push()
            if goal == "landings":
                solver.solver.add(z3.PbLe(short, route.short - 1))
            else:
                solver.solver.add(z3.PbLe(terms, route.length - 1) if terms else z3.BoolVal(False, context))
        else:
            route.stopped = "round cap"
        route.status = "ROUTED"
        route.chosen = [f.name for f in self.features if z3.is_true(best.eval(literal[f.name], model_completion=True))]
        chosen = set(route.chosen)
        for net in geometry.pins:
            route.landings[net] = sorted({f.x for f in by_kind.get("landing", []) if f.net == net and f.name in chosen})
        for net in nets:
            track = next(t.name for t in tracks if z3.is_true(best.eval(on[net][t.name], model_completion=True)))
            ends = []
            for extent_ in (left[net], right[net]):
                ends.append(next(x for x, item in zip(extent_.places, extent_.at)
                                 if z3.is_true(best.eval(item, model_completion=True))))
            route.trunks[net] = (track, ends[0], ends[1])
        return route

    def _trunk_clash(self, net, other, left, right, band, shape):
        """Conditions on a trunk's ends under which it clashes with one fixed box."""
        dy = max(shape.bottom - band[1], band[0] - shape.top, 0)
        if dy >= self.space:
            return []
        half = self.half
        if net != other or dy > 0:
            gap = least_gap(dy, self.space)
            return [[left.below(shape.right + gap + half), right.above(shape.left - gap - half)]]
        # one net on the same level: a near miss leaves a notch
        return [[right.below(shape.left - half), right.above(shape.left - half - self.space)],
                [left.above(shape.right + half), left.below(shape.right + half + self.space)]]


def branch_length(feature):
    shape = feature.shapes[M1][0]
    return shape.top - shape.bottom
