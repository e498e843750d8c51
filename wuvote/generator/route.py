import bisect
import math
from dataclasses import dataclass, field

import z3

from .geometry import M1, POLY, Clashes, span

# the ctypes functions under three of z3's C API wrappers; each wrapper checks the error code
# after the call, which costs as much as the call itself on the clauses of the clash steps
MK_OR = z3.Z3_mk_or.__defaults__[0].f
SOLVER_ASSERT = z3.Z3_solver_assert.__defaults__[0].f
MK_NOT = z3.Z3_mk_not.__defaults__[0].f

RLIMIT = 50_000_000          # the first answer
ROUNDS = 20                  # rounds after the first answer
ROUNDS_RLIMIT = 4_000_000    # the rounds after the first answer, together
LANDINGS = 2
RUNS = 2                     # Metal1 runs of a net with three or more terminals
CUTS = 400                   # connectivity cuts in one solve


class RouteError(Exception):
    pass


@dataclass
class Route:
    status: str                                     # ROUTED, UNROUTABLE or UNKNOWN
    chosen: list = field(default_factory=list)      # names of the features drawn
    trunks: dict = field(default_factory=dict)      # net -> [(track, left x, right x)] per drawn run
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
    cuts: int = 0                                   # connectivity cuts added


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

    def check(self, assumptions=()):
        return self.solver.check(*self.literals.values(), *assumptions)

    def core(self):
        return sorted(str(item)[len("tag "):] for item in self.solver.unsat_core())


@dataclass
class Run:
    """One horizontal Metal1 run of a net: a track and two ends."""
    net: str
    index: int
    on: dict
    left: Extent
    right: Extent
    used: object


class Router:
    """z3 chooses the Metal1 runs of each net (a track and an extent each), the contact rows or
    Activ tie of each diffusion, a contact or runners for each gate and the pins' landings. The
    shapes and which of them clash or touch come from the geometry. A net's chosen shapes must
    join all its terminals; that is checked on each answer, and a net found in pieces adds a cut
    that one of the shapes around a piece be drawn."""

    def __init__(self, geometry, rlimit=RLIMIT, rounds=ROUNDS, explain=False, landings=LANDINGS,
                 rounds_rlimit=ROUNDS_RLIMIT, runs=RUNS, cuts=CUTS):
        self.geometry, self.rlimit, self.rounds, self.explain = geometry, rlimit, rounds, explain
        self.rounds_rlimit = rounds_rlimit
        self.landings = landings
        self.runs, self.cut_limit = runs, cuts
        self.space = geometry.grid.m1_space
        self.half = geometry.grid.m1_width // 2
        self.features = []
        for feature in geometry.features:
            if geometry.static_ok(feature):
                self.features.append(feature)
            elif feature.fixed:
                raise RouteError(f"{feature.name} breaks a rule on its own")
        self.by_net = {}
        for feature in self.features:
            if feature.shapes.get(M1) or feature.shapes.get(POLY):
                self.by_net.setdefault(feature.net, []).append(feature)
        for features in self.by_net.values():
            features.sort(key=lambda feature: span(feature)[0])
        self.touching = {}
        self.reach = {f.name: self._reach(f) for f in self.features}

    def run_count(self, terminals):
        return self.runs if terminals >= 3 else 1

    def _reach(self, feature):
        """Per track, the x intervals where the feature's Metal1 meets a run on that track, and
        whether it meets it at an edge only."""
        found = {}
        for shape in feature.shapes.get(M1, []):
            for track in self.geometry.tracks:
                overlap = min(shape.top, track.y + self.half) - max(shape.bottom, track.y - self.half)
                if overlap >= 0:
                    found.setdefault(track.name, []).append((shape.left, shape.right, overlap == 0))
        return found

    def neighbours(self, feature):
        """Features of the same net whose Metal1 or GatPoly touches this one's."""
        found = self.touching.get(feature.name)
        if found is None:
            left, right = span(feature)
            found = []
            for other in self.by_net.get(feature.net, []):
                if other is feature:
                    continue
                other_left, other_right = span(other)
                if other_left > right or other_right < left:
                    continue
                if any(a.overlaps(b) for layer in (M1, POLY) for a in feature.shapes.get(layer, [])
                       for b in other.shapes.get(layer, [])):
                    found.append(other)
            self.touching[feature.name] = found
        return found

    def touch(self, run, low, high, edge):
        """The run's Metal1 meets [low, high] on its track."""
        if edge:
            return z3.And(run.left.below(high + self.half), run.right.above(low - self.half))
        return z3.And(z3.Not(run.left.above(high + self.half)), z3.Not(run.right.below(low - self.half)))

    def touches(self, extent, low, high, edge):
        left, right = extent
        if edge:
            return left - self.half < high and right + self.half > low
        return left - self.half <= high and right + self.half >= low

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
        counts = {}
        for terminal in geometry.terminals:
            counts[terminal.net] = counts.get(terminal.net, 0) + 1

        # runs: a track and two ends each; the first run of a net is always drawn
        nets = geometry.connected
        tracks = geometry.tracks
        runs = {}
        for net in nets:
            solver.label, solver.tags = f"trunk {net}", ()
            places = sorted({f.x for f in self.features if f.net == net and f.x is not None})
            runs[net] = []
            for index in range(self.run_count(counts.get(net, 0))):
                name = f"{net}.{index}" if index else net
                on = {track.name: z3.Bool(f"on {name} {track.name}", context) for track in tracks}
                left = Extent(solver, f"left {name}", places, context, true, false, negate)
                right = Extent(solver, f"right {name}", places, context, true, false, negate)
                for k in range(len(places)):
                    solver.add(z3.Implies(right.at[k], left.at[k]))
                if index == 0:
                    used = true
                    solver.add(z3.PbEq([(item, 1) for item in on.values()], 1))
                else:
                    used = z3.Bool(f"used {name}", context)
                    solver.add(z3.PbLe([(item, 1) for item in on.values()], 1))
                    solver.add(used == z3.Or(list(on.values())))
                    # an idle run lies at the first place, so it adds no length
                    solver.add(z3.Or(used, right.at[0]))
                    solver.add(z3.Implies(used, runs[net][-1].used))
                for track in tracks:
                    if not track.run_limit:
                        continue
                    reach = track.run_limit - 2 * self.half
                    for i, x in enumerate(places):
                        beyond = [k for k, other in enumerate(places) if other - x > reach]
                        if beyond:
                            solver.add(z3.Or(z3.Not(on[track.name]), z3.Not(left.at[i]),
                                             right.below(places[beyond[0]])))
                runs[net].append(Run(net, index, on, left, right, used))
            if len(runs[net]) > 1:
                for track in tracks:
                    solver.add(z3.PbLe([(run.on[track.name], 1) for run in runs[net]], 1))

        def covers(run, x):
            return z3.And(z3.Not(run.left.above(x)), z3.Not(run.right.below(x)))

        attached = {}

        def attach(net, track, x):
            """Some run of the net lies on the track over x."""
            key = (net, track, x)
            if key not in attached:
                ways = [z3.And(run.on[track], covers(run, x)) for run in runs[net]]
                attached[key] = ways[0] if len(ways) == 1 else z3.Or(ways)
            return attached[key]

        for feature in self.features:
            if not feature.fixed and feature.net not in runs and feature.kind in ("branch", "landing", "runner"):
                solver.add(z3.Not(literal[feature.name]))

        # diffusions: contact rows or a tie each, reaching a run of their net
        reaching = {}
        straps, branched = {}, {}
        for feature in by_kind.get("strap", []) + by_kind.get("tie", []):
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
            if terminal.net not in runs:
                continue
            rows = {y for f in options for y in f.rows}
            ways = reaching.setdefault(terminal.name, [])
            for track in tracks:
                if track.y in rows:
                    holding = [literal[f.name] for f in options if track.y in f.rows]
                    ways.append((z3.Or(holding), track.name, terminal.x))
                    continue
                rising = [f for f in branched.get(terminal.name, []) if f.track == track.name]
                if len(rising) > 1:
                    solver.add(z3.PbLe([(literal[f.name], 1) for f in rising], 1))
                for f in rising:
                    holding = [literal[o.name] for o in options if f.rows[0] in o.rows]
                    solver.add(z3.Implies(literal[f.name], z3.And(attach(f.net, f.track, f.x),
                                                                  z3.Or(holding) if holding else false)))
                    ways.append((literal[f.name], f.track, f.x))
            solver.add(z3.Or([z3.And(condition, attach(terminal.net, track, x)) for condition, track, x in ways])
                       if ways else false)

        # gates: a contact of their own reaching a run, or runners to other gates
        contacts = {}
        for feature in by_kind.get("contact", []):
            contacts.setdefault(feature.terminal, []).append(feature)
        runners = by_kind.get("runner", [])
        leads = {}
        for feature in by_kind.get("branch", []):
            for name in feature.option or []:
                leads.setdefault(name, []).append(feature)
        levels = {track.y: track.name for track in tracks}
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
            if terminal.net not in runs:
                continue
            for feature in contacts.get(terminal.name, []):
                level = feature.shapes[M1][0]
                centre = (level.bottom + level.top) // 2
                ways = [literal[branch.name] for branch in leads.get(feature.name, [])]
                for branch in leads.get(feature.name, []):
                    reaching.setdefault(terminal.name, []).append((literal[branch.name], branch.track, branch.x))
                if centre in levels:
                    ways.append(attach(terminal.net, levels[centre], feature.x))
                    reaching.setdefault(terminal.name, []).append((literal[feature.name], levels[centre], feature.x))
                solver.add(z3.Implies(literal[feature.name], z3.Or(ways) if ways else false))

        # every run meets a terminal's contact, strap or branch, so that none carries landings alone
        anchors = {}
        for terminal in geometry.terminals:
            for condition, track, x in reaching.get(terminal.name, []):
                anchors.setdefault(terminal.net, []).append((condition, track, x, terminal.kind == "diffusion"))
        for net in nets:
            solver.label, solver.tags = f"trunk {net}", ()
            for run in runs[net]:
                ways = [z3.And(condition, run.on[track], covers(run, x)) for condition, track, x, _ in anchors.get(net, [])]
                solver.add(z3.Implies(run.used, z3.Or(ways) if ways else false))

        # a run that meets no diffusion's contacts may be joined to the rest through GatPoly
        # alone, so it carries the Metal1 area rule by itself (M1.d is an area in um2,
        # recorded through the same conversion as a length)
        least = geometry.rules["M1_d"] * 1000 // (2 * self.half) - 2 * self.half
        for net in nets:
            solver.label, solver.tags = f"trunk {net}", ()
            for run in runs[net]:
                strapped = [z3.And(condition, run.on[track], covers(run, x))
                            for condition, track, x, diffusion in anchors.get(net, []) if diffusion]
                strapped = z3.Or(strapped) if strapped else false
                for k, x in enumerate(run.right.places):
                    solver.add(z3.Or(negate(run.used), negate(run.right.at[k]), run.left.below(x - least + 1),
                                     strapped))

        # a second run is joined to the first through one terminal that reaches both, or
        # through two neighbouring gates joined by a runner
        for net in nets:
            if len(runs[net]) < 2:
                continue
            solver.label = f"trunk {net}"
            meets = {}
            for terminal in geometry.terminals:
                if terminal.net != net:
                    continue
                for run in runs[net]:
                    ways = [z3.And(condition, run.on[track], covers(run, x))
                            for condition, track, x in reaching.get(terminal.name, [])]
                    meets[terminal.name, run.index] = z3.Or(ways) if ways else false
            bridges, stages = [], set()
            for terminal in geometry.terminals:
                if terminal.net == net:
                    bridges.append(z3.And(meets[terminal.name, 0], meets[terminal.name, 1]))
                    stages.add(geometry.stages[terminal.column])
            for runner in runners:
                if runner.net == net:
                    first, second = runner.terminal
                    bridges.append(z3.And(literal[runner.name], z3.Or(
                        z3.And(meets[first, 0], meets[second, 1]), z3.And(meets[first, 1], meets[second, 0]))))
            solver.tags = tuple(sorted(stages))
            solver.add(z3.Implies(runs[net][1].used, z3.Or(bridges) if bridges else false))

        # branches lead from a chosen contact to a run
        names = {f.name for f in self.features}
        for feature in by_kind.get("branch", []):
            if feature.net not in runs or not feature.option:
                continue
            solver.label, solver.tags = f"branches {feature.terminal}", feature.stages
            options = [literal[name] for name in feature.option if name in names]
            reason = z3.And(z3.Or(options), attach(feature.net, feature.track, feature.x)) if options else false
            solver.add(z3.Implies(literal[feature.name], reason))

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
                trunk = [attach(net, landing.track, landing.x)] if track.landing else []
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

        # runs against shapes of fixed extent
        near = {}
        for track in tracks:
            band = (track.y - self.half, track.y + self.half)
            near[track.name] = [(feature, shape) for feature in self.features for shape in feature.shapes.get(M1, [])
                                if max(shape.bottom - band[1], band[0] - shape.top, 0) < self.space]
        for net in nets:
            solver.label = f"trunk clashes {net}"
            for run in runs[net]:
                for track in tracks:
                    band = (track.y - self.half, track.y + self.half)
                    # the shapes that one position of the run's ends would clash with go together;
                    # the literals of an extent live as long as the model, so their ids stand for them
                    grouped = {}
                    for feature, shape in near[track.name]:
                        for condition in self._trunk_clash(net, feature.net, run.left, run.right, band, shape):
                            if any(is_false(item) for item in condition):
                                continue
                            key = (tuple(id(item) for item in condition), feature.stages)
                            grouped.setdefault(key, (condition, {}))[1][feature.name] = feature
                    for (_, stages), (condition, features) in grouped.items():
                        solver.tags = stages
                        items = [negate(run.on[track.name]).ast] + [negate(item).ast for item in condition
                                                                    if not is_true(item)]
                        if any(feature.fixed for feature in features.values()):
                            solver.add_any(items)
                        else:
                            solver.add_unless(items, [literal[name].ast for name in features])

        # runs of different nets on one track keep a space apart
        solver.label, solver.tags = "trunks apart", ()
        reach = 2 * self.half + self.space
        every = [run for net in nets for run in runs[net]]
        for index, a in enumerate(every):
            for b in every[index + 1:]:
                if a.net == b.net:
                    continue
                for track in tracks:
                    first = z3.Bool(f"{a.net}.{a.index} before {b.net}.{b.index} on {track.name}", context)
                    for p, q, order in ((a, b, first), (b, a, z3.Not(first))):
                        for x in p.right.places:
                            # p's right end at or beyond x puts q's left end at or beyond x + reach
                            items = [negate(a.on[track.name]), negate(b.on[track.name]), negate(order),
                                     p.right.below(x), negate(q.left.below(x + reach))]
                            items = [item for item in items if not is_false(item)]
                            if not any(is_true(item) for item in items):
                                solver.add_any([item.ast for item in items])

        # solve, then serve more pins with a second landing, then shorten runs and branches,
        # for a bounded number of rounds after the first answer; each answer is checked for
        # nets in pieces, which add cuts and solve again
        solver.label, solver.tags = "setup", ()
        terms = []
        for net in nets:
            for run in runs[net]:
                terms += [(item, weight) for item, weight in run.left.weights()]
                terms += [(negate(item), weight) for item, weight in run.right.weights()]
                if run.index:
                    terms.append((run.used, 2 * geometry.grid.site))
        terms += [(literal[f.name], branch_length(f)) for f in by_kind.get("branch", []) if not f.fixed]
        short = [(negate(item), 1) for item in served.values()]
        route = Route("UNKNOWN", rlimit=self.rlimit, rounds_rlimit=self.rounds_rlimit)
        state = {"work": 0}
        terminals = {}
        named = {f.name: f for f in self.features}
        for terminal in geometry.terminals:
            if terminal.net in runs:
                if terminal.kind == "gate":
                    terminals.setdefault(terminal.net, []).append([named[f"gate {terminal.name}"]])
                else:
                    terminals.setdefault(terminal.net, []).append(straps.get(terminal.name, []))

        def answer(assumptions, limit):
            """A connected answer within an rlimit, adding cuts as nets are found in pieces."""
            start = state["work"]
            while True:
                left_over = limit - (state["work"] - start)
                if left_over <= 0:
                    return z3.unknown, None
                solver.solver.set("rlimit", left_over)
                result = solver.check(assumptions)
                statistics = solver.solver.statistics()
                # z3 keeps one running count for the solver, so the last one covers every check
                if "rlimit count" in statistics.keys():
                    state["work"] = int(statistics.get_key_value("rlimit count"))
                if result != z3.sat:
                    return result, None
                model = solver.solver.model()
                cuts = self._cuts(model, literal, runs, terminals, solver, negate)
                if not cuts:
                    return result, model
                route.cuts += cuts
                if route.cuts > self.cut_limit:
                    return z3.unknown, None

        best, goal, bound, spent = None, "route", [], 0
        for round_number in range(self.rounds + 1):
            # the first answer has an rlimit of its own, and the rounds after it share one
            first = best is None
            limit = self.rlimit if first else self.rounds_rlimit - spent
            if limit <= 0:
                route.stopped = "rlimit"
                break
            before = state["work"]
            result, model = answer(bound, limit)
            route.rounds = round_number
            route.work = state["work"]
            if not first:
                spent += state["work"] - before
            if result == z3.sat:
                best = model
                route.length = sum(w for item, w in terms if z3.is_true(best.eval(item, model_completion=True)))
                route.short = sum(1 for item, _ in short if z3.is_true(best.eval(item, model_completion=True)))
            route.trace.append({"goal": goal, "answer": str(result), "short": route.short, "length": route.length,
                                "work": state["work"] - before})
            if result == z3.unknown and best is not None:
                route.stopped = "rlimit"
                break
            if result != z3.sat:
                if best is None:
                    route.status = "UNROUTABLE" if result == z3.unsat else "UNKNOWN"
                    if result == z3.unsat:
                        route.core = solver.core()
                    return route
                if goal == "length":
                    route.stopped = "proven"
                    break
            if goal != "length" and (result == z3.unsat or route.short == 0):
                goal = "length"
                if short:
                    solver.solver.add(z3.PbLe(short, route.short))
            elif goal == "route":
                goal = "landings"
            # each round's bound is an assumption, so the cuts found under it stay in the model
            guard = z3.Bool(f"bound {round_number}", context)
            if goal == "landings":
                solver.solver.add(z3.Implies(guard, z3.PbLe(short, route.short - 1)))
            else:
                solver.solver.add(z3.Implies(guard, z3.PbLe(terms, route.length - 1) if terms else false))
            bound = [guard]
        else:
            route.stopped = "round cap"
        route.status = "ROUTED"
        route.chosen = [f.name for f in self.features if z3.is_true(best.eval(literal[f.name], model_completion=True))]
        chosen = set(route.chosen)
        for net in geometry.pins:
            route.landings[net] = sorted({f.x for f in by_kind.get("landing", []) if f.net == net and f.name in chosen})
        for net in nets:
            route.trunks[net] = [run for run in (self._placed(best, run, tracks) for run in runs[net]) if run]
        return route

    def _placed(self, model, run, tracks):
        """(track, left x, right x) of a run in an answer, or None for an idle one."""
        track = next((t.name for t in tracks if z3.is_true(model.eval(run.on[t.name], model_completion=True))), None)
        if track is None:
            return None
        ends = []
        for extent_ in (run.left, run.right):
            ends.append(next(x for x, item in zip(extent_.places, extent_.at)
                             if z3.is_true(model.eval(item, model_completion=True))))
        return (track, ends[0], ends[1])

    def _cuts(self, model, literal, runs, terminals, solver, negate):
        """Add a cut for every piece of a net that an answer leaves apart from the rest: one of
        the shapes that could touch the piece from outside must be drawn. Returns the count."""
        def value(item):
            return z3.is_true(model.eval(item, model_completion=True))

        tracks = self.geometry.tracks
        added = 0
        for net, net_runs in runs.items():
            chosen = [f for f in self.by_net.get(net, []) if f.fixed or value(literal[f.name])]
            names = {f.name for f in chosen}
            placed = [(run, self._placed(model, run, tracks)) for run in net_runs]
            placed = [(run, where) for run, where in placed if where]
            parent = {}

            def find(key):
                while parent.setdefault(key, key) != key:
                    parent[key] = parent[parent[key]]
                    key = parent[key]
                return key

            def join(a, b):
                parent[find(a)] = find(b)

            for feature in chosen:
                find(feature.name)
                for other in self.neighbours(feature):
                    if other.name in names:
                        join(feature.name, other.name)
            for run, (track, left, right) in placed:
                key = ("run", run.index)
                find(key)
                for feature in chosen:
                    if any(self.touches((left, right), low, high, edge)
                           for low, high, edge in self.reach[feature.name].get(track, [])):
                        join(key, feature.name)
            groups = {}
            for feature in chosen:
                groups.setdefault(find(feature.name), {"features": [], "runs": []})["features"].append(feature)
            for run, where in placed:
                groups.setdefault(find(("run", run.index)), {"features": [], "runs": []})["runs"].append((run, where))
            if len(groups) < 2:
                continue
            holding = set()
            for options in terminals.get(net, []):
                for option in options:
                    if option.name in names:
                        holding.add(find(option.name))
            for root, group in groups.items():
                if root in holding and len(holding) == 1:
                    continue
                members = {f.name for f in group["features"]}
                inside = {run.index for run, _ in group["runs"]}
                items, stages = [], set()
                seen = set()

                def include(item):
                    if id(item) not in seen:
                        seen.add(id(item))
                        items.append(item)

                for feature in group["features"]:
                    stages.update(feature.stages)
                    for other in self.neighbours(feature):
                        if other.name not in members and not other.fixed:
                            include(literal[other.name])
                            stages.update(other.stages)
                    for track, intervals in self.reach[feature.name].items():
                        for run in runs[net]:
                            if run.index in inside:
                                continue
                            for low, high, edge in intervals:
                                include(z3.And(literal[feature.name], run.on[track], self.touch(run, low, high, edge)))
                # a run of the piece may move, but it joins the rest only through a shape it meets
                for run, _ in group["runs"]:
                    for other in self.by_net.get(net, []):
                        if other.name in members or other.fixed:
                            continue
                        for track, intervals in self.reach[other.name].items():
                            for low, high, edge in intervals:
                                include(z3.And(literal[other.name], run.on[track], self.touch(run, low, high, edge)))
                        if self.reach[other.name]:
                            stages.update(other.stages)
                if root not in holding:
                    # a piece with no terminal must join the rest or not be drawn at all
                    for feature in group["features"]:
                        include(negate(literal[feature.name]))
                    for run, _ in group["runs"]:
                        include(negate(run.used))
                solver.label, solver.tags = f"connect {net}", tuple(sorted(stages))
                solver.add(z3.Or(items) if items else z3.BoolVal(False, solver.context))
                added += 1
        return added

    def _trunk_clash(self, net, other, left, right, band, shape):
        """Conditions on a run's ends under which it clashes with one fixed box."""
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
