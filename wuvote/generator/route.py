import bisect
import math
from dataclasses import dataclass, field

import z3

from .geometry import M1, Clashes, span

# the ctypes functions under three of z3's C API wrappers; each wrapper checks the error code
# after the call, which costs as much as the call itself on the clauses of the clash steps
MK_OR = z3.Z3_mk_or.__defaults__[0].f
SOLVER_ASSERT = z3.Z3_solver_assert.__defaults__[0].f
MK_NOT = z3.Z3_mk_not.__defaults__[0].f

RLIMIT = 50_000_000          # the first answer
ROUNDS = 20                  # rounds after the first answer
ROUNDS_RLIMIT = 4_000_000    # the rounds after the first answer, together
LANDINGS = 2


class RouteError(Exception):
    pass


@dataclass
class Route:
    status: str                                     # ROUTED, UNROUTABLE or UNKNOWN
    chosen: list = field(default_factory=list)      # names of the features drawn
    trunks: dict = field(default_factory=dict)      # net -> (track, left x, right x)
    rounds: int = 0                                 # rounds run after the first answer
    stopped: str = ""                               # why the shortening rounds ended
    rlimit: int = RLIMIT
    rounds_rlimit: int = ROUNDS_RLIMIT
    work: int = 0                                   # z3's rlimit count over every round
    trace: list = field(default_factory=list)       # goal, answer, short pins, length and count per check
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
        k = bisect.bisect_left(self.places, x) - 1
        return k if k >= 0 else None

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
        # relevancy filtering costs more than it saves on these flat Boolean models
        self.solver.set("smt.relevancy", 0)
        self.context, self.explain = context, explain
        self.label = "setup"
        self.tags = ()
        self.literals, self.guards, self.guard_asts = {}, {}, {}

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

    def add_any(self, literals):
        """add(any_of(literals)) for literals given as z3 terms (the .ast of a BoolRef)."""
        self.add_unless(literals, [])

    def add_unless(self, literals, others):
        """One of the literals holds, or none of the others does. The clash steps add some ten
        thousand of these, so each is built through the C API without a Python object or an
        error check: the terms are Booleans of this context, and only a failed allocation,
        which returns no term, can go wrong. z3 keeps the last term it made alive until it
        makes the next, and each term here is held by the next one, so nothing may call z3
        between them."""
        key = self.label if self.explain else self.tags
        guards = self.guard_asts.get(key)
        if guards is None:
            tags = [self.label] if self.explain else [tag for tag in self.tags if tag]
            guards = self.guard_asts[key] = [self.guard(tag).ast for tag in tags]
        context = self.context.ref()
        items = guards + literals
        if others:
            inner = others[0] if len(others) == 1 else MK_OR(context, len(others), (z3.Ast * len(others))(*others))
            items.append(MK_NOT(context, inner) if inner else None)
        constraint = items[0] if len(items) == 1 else MK_OR(context, len(items), (z3.Ast * len(items))(*items))
        if not constraint or not all(items):
            raise RouteError(f"z3 made no clause for {self.label}")
        SOLVER_ASSERT(context, self.solver.solver, constraint)

    def check(self):
        return self.solver.check(*self.literals.values())

    def core(self):
        return sorted(str(item)[len("tag "):] for item in self.solver.unsat_core())


class Router:
    """z3 chooses a track and an extent for each net's trunk, the contact rows of each
    diffusion, a contact or runner for each gate and the pins' landings. The shapes and
    which of them clash come from the geometry."""

    def __init__(self, geometry, rlimit=RLIMIT, rounds=ROUNDS, explain=False, landings=LANDINGS,
                 rounds_rlimit=ROUNDS_RLIMIT):
        self.geometry, self.rlimit, self.rounds, self.explain = geometry, rlimit, rounds, explain
        self.rounds_rlimit = rounds_rlimit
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
        metal = {}
        for feature in self.features:
            if feature.kind != "landing" and feature.shapes.get(M1):
                metal.setdefault(feature.net, []).append(feature)
        for net in geometry.pins:
            solver.label, solver.tags = f"pin {net}", ()
            landings = [f for f in by_kind.get("landing", []) if f.net == net]
            for landing in landings:
                # a landing off a track that allows one sits on other Metal1 of its net
                pad = landing.shapes[M1][0]
                under = [literal[f.name] for f in metal.get(net, [])
                         if spans[f.name][0] < pad.right and spans[f.name][1] > pad.left
                         and any(overlap_area(shape, pad) > 0 for shape in f.shapes[M1])]
                track = next(t for t in tracks if t.name == landing.track)
                trunk = [z3.And(on[net][landing.track], covers(net, landing.x))] if track.landing else []
                solver.add(z3.Implies(literal[landing.name], z3.Or(trunk + under) if trunk + under else false))
            for x in sorted({landing.x for landing in landings}):
                solver.add(z3.PbLe([(literal[l.name], 1) for l in landings if l.x == x], 1))
            solver.add(z3.PbGe([(literal[l.name], 1) for l in landings], 1))
            served[net] = z3.Bool(f"served {net}", context)
            solver.add(z3.Implies(served[net], z3.PbGe([(literal[l.name], 1) for l in landings], self.landings)))

        # clashes between shapes of fixed extent; a feature is kept apart from every later one
        # it clashes with in one constraint, which z3 takes in far less time than a clause a pair
        solver.label = "clashes"
        clash = Clashes(geometry.rules)
        ordered = sorted(self.features, key=lambda feature: spans[feature.name][0])
        joint, apart = {}, {}
        for index, other in clash.near(ordered, spans, self.space):
            first, second = ordered[index], ordered[other]
            if first.fixed and second.fixed:
                if clash(first, second):
                    raise RouteError(f"{first.name} and {second.name} clash in the fixed layout")
                continue
            if first.terminal and first.terminal == second.terminal and first.kind == second.kind:
                continue
            if not clash(first, second):
                continue
            stages = (first.stages, second.stages)
            if stages not in joint:
                joint[stages] = tuple(sorted(set(first.stages) | set(second.stages)))
            label = "clash " + "/".join(sorted((first.net, second.net))) if self.explain else "clashes"
            if first.fixed or second.fixed:
                solver.label, solver.tags = label, joint[stages]
                solver.add_any([negate(literal[f.name]).ast for f in (first, second) if not f.fixed])
            else:
                apart.setdefault((index, joint[stages], label), []).append(literal[second.name].ast)
        for (index, tags, label), others in apart.items():
            solver.label, solver.tags = label, tags
            solver.add_unless([negate(literal[ordered[index].name]).ast], others)

        # trunks against shapes of fixed extent
        near = {}
        for track in tracks:
            band = (track.y - self.half, track.y + self.half)
            near[track.name] = [(feature, shape) for feature in self.features for shape in feature.shapes.get(M1, [])
                                if max(shape.bottom - band[1], band[0] - shape.top, 0) < self.space]
        for net in nets:
            solver.label = f"trunk clashes {net}"
            for track in tracks:
                band = (track.y - self.half, track.y + self.half)
                # the shapes that one position of the trunk's ends would clash with go together;
                # the literals of an extent live as long as the model, so their ids stand for them
                grouped = {}
                for feature, shape in near[track.name]:
                    for condition in self._trunk_clash(net, feature.net, left[net], right[net], band, shape):
                        if any(is_false(item) for item in condition):
                            continue
                        key = (tuple(id(item) for item in condition), feature.stages)
                        grouped.setdefault(key, (condition, {}))[1][feature.name] = feature
                for (_, stages), (condition, features) in grouped.items():
                    solver.tags = stages
                    items = [negate(on[net][track.name]).ast] + [negate(item).ast for item in condition
                                                                 if not is_true(item)]
                    if any(feature.fixed for feature in features.values()):
                        solver.add_any(items)
                    else:
                        solver.add_unless(items, [literal[name].ast for name in features])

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
                                solver.add_any([item.ast for item in items])

        # solve, then serve more pins with a second landing, then shorten trunks and
        # branches, for a bounded number of rounds after the first answer
        solver.label, solver.tags = "setup", ()
        terms = []
        for net in nets:
            terms += [(item, weight) for item, weight in left[net].weights()]
            terms += [(negate(item), weight) for item, weight in right[net].weights()]
        terms += [(literal[f.name], branch_length(f)) for f in by_kind.get("branch", []) if not f.fixed]
        short = [(negate(item), 1) for item in served.values()]
        route = Route("UNKNOWN", rlimit=self.rlimit, rounds_rlimit=self.rounds_rlimit)
        best, goal, count, spent = None, "route", 0, 0
        for round_number in range(self.rounds + 1):
            # the first answer has an rlimit of its own, and the rounds after it share one
            first = best is None
            if not first and spent >= self.rounds_rlimit:
                route.stopped = "rlimit"
                break
            solver.solver.set("rlimit", self.rlimit if first else self.rounds_rlimit - spent)
            result = solver.check()
            route.rounds = round_number
            statistics = solver.solver.statistics()
            # z3 keeps one running count for the solver, so the last one covers every round
            if "rlimit count" in statistics.keys():
                route.work = int(statistics.get_key_value("rlimit count"))
            if result == z3.sat:
                best = solver.solver.model()
                route.length = sum(w for item, w in terms if z3.is_true(best.eval(item, model_completion=True)))
                route.short = sum(1 for item, _ in short if z3.is_true(best.eval(item, model_completion=True)))
            route.trace.append({"goal": goal, "answer": str(result), "short": route.short, "length": route.length,
                                "work": route.work - count})
            spent += 0 if first else route.work - count
            count = route.work
            if result == z3.unknown and best is not None:
                route.stopped = "rlimit"
                break
            if result != z3.sat:
                if best is None:
                    route.status = "UNROUTABLE" if result == z3.unsat else "UNKNOWN"
                    if result == z3.unsat:
                        route.core = solver.core()
                    return route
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
