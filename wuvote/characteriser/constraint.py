from dataclasses import dataclass, field

from . import function
from .decks import SLEWS, CharacteriseError, Deck, header, node_map, number, ramp_ns, run_all, side_nodes

# each search as Liberty publishes it: (kind, timing_type, table)
KINDS = (("setup", "setup_rising", "fall_constraint"), ("hold", "hold_falling", "rise_constraint"))

# data slew by clock slew, both 20% to 80%
DATA_SLEWS = (SLEWS[0], SLEWS[2], SLEWS[4])
CLOCK_SLEWS = (SLEWS[0], SLEWS[2], SLEWS[4])

# offsets are from the clock's 50% point to the data's, positive when the data is safer
FIRST_OFFSETS = tuple(round(-1.2 + 0.4 * k, 3) for k in range(7))
INNER_OFFSETS = 4
RUNS = 4

# the output is disturbed once it moves this share of VDD off its right level
DISTURBED = 0.1
LOAD_PF = 0.001

CLOCK_RISE_NS = 2.5
CLOCK_FALL_NS = 3.2
EVALUATE_NS = 2.0
HOLD_WATCH_NS = 1.5


@dataclass
class Search:
    """One constraint of one data pin of a dynamic cell, over every grid point and side state.

    setup: the data falls before the clock rises, from a state whose output would rise.
    hold: the data rises after the clock falls, from a state whose output stays low."""
    target: object
    corner: object
    pin: str
    kind: str
    states: list
    brackets: dict = field(default_factory=dict)

    def points(self):
        return [(k, i, j) for k in range(len(self.states))
                for i in range(len(DATA_SLEWS)) for j in range(len(CLOCK_SLEWS))]


def searches(target, corner):
    clock = target.clock
    found = []
    for pin in target.inputs:
        if pin == clock:
            continue
        states = [state for state in function.sensitising(function.parse(target.functions[target.outputs[0]]),
                                                         pin, target.inputs) if state.get(clock) == 1]
        if not states:
            raise CharacteriseError(f"{target.name}: {pin} moves no output during evaluate")
        for kind, _, _ in KINDS:
            found.append(Search(target, corner, pin, kind, states))
    return found


def offsets_for(search, point):
    if point not in search.brackets:
        return list(FIRST_OFFSETS)
    bad, good = search.brackets[point]
    step = (good - bad) / (INNER_OFFSETS + 1)
    return [bad + step * (n + 1) for n in range(INNER_OFFSETS)]


def constraint_deck(search, run):
    target, corner, clock = search.target, search.corner, search.target.clock
    vdd = corner.vdd
    (output,) = target.outputs
    lines = [f"* {target.name} {search.kind} of {search.pin}, run {run + 1}, {corner.name}"]
    lines += header(corner, target)
    # a pass or fail by 10% of VDD needs no finer tolerance, and these runs are the longest
    lines += [".options reltol=1e-3", f"vhi hi 0 {number(vdd)}"]
    measures, copies = [], []
    stop = 0.0
    for point in search.points():
        k, i, j = point
        sides = {name: level for name, level in search.states[k].items() if name not in (clock, search.pin)}
        data_ramp, clock_ramp = ramp_ns(DATA_SLEWS[i]), ramp_ns(CLOCK_SLEWS[j])
        for n, offset in enumerate(offsets_for(search, point)):
            copy = f"_{k}_{i}_{j}_{n}"
            if search.kind == "setup":
                clock_wave = (f"pwl(0 0 {number(CLOCK_RISE_NS - clock_ramp / 2)}n 0 "
                              f"{number(CLOCK_RISE_NS + clock_ramp / 2)}n {number(vdd)})")
                start = CLOCK_RISE_NS - offset - data_ramp / 2
                data_wave = f"pwl(0 {number(vdd)} {number(start)}n {number(vdd)} {number(start + data_ramp)}n 0)"
                end = CLOCK_RISE_NS + clock_ramp / 2 + EVALUATE_NS
                watch = f"find v(out{copy}) at={number(end)}n"
            else:
                clock_wave = (f"pwl(0 0 0.5n 0 {number(0.5 + clock_ramp)}n {number(vdd)} "
                              f"{number(CLOCK_FALL_NS - clock_ramp / 2)}n {number(vdd)} "
                              f"{number(CLOCK_FALL_NS + clock_ramp / 2)}n 0)")
                start = CLOCK_FALL_NS + offset - data_ramp / 2
                data_wave = f"pwl(0 0 {number(start)}n 0 {number(start + data_ramp)}n {number(vdd)})"
                end = CLOCK_FALL_NS + offset + data_ramp + HOLD_WATCH_NS
                watch = f"max v(out{copy}) from={number(0.5 + clock_ramp)}n to={number(end)}n"
            if start < 0.1:
                raise CharacteriseError(f"{search.kind} offset {offset:g} ns of {search.pin} starts the data too early")
            stop = max(stop, end + 0.05)
            lines.append(f"vdd{copy} vdd{copy} 0 {number(vdd)}")
            lines.append(f"vss{copy} vss{copy} 0 0")
            lines.append(f"vclk{copy} clk{copy} 0 {clock_wave}")
            lines.append(f"vin{copy} in{copy} 0 {data_wave}")
            inputs = {**side_nodes(sides), clock: f"clk{copy}", search.pin: f"in{copy}"}
            lines.append(f"x{copy} {' '.join(node_map(target, copy, inputs, {output: f'out{copy}'}))} {target.name}")
            lines.append(f"c{copy} out{copy} 0 {number(LOAD_PF * 1000)}f")
            lines.append(f".meas tran y{copy} {watch}")
            measures.append(f"y{copy}")
            copies.append((point, offset, copy))
    lines += [f".tran 1p {number(stop)}n 0 10p", ".end"]
    name = f"{search.pin}_{search.kind}_{run + 1}"
    return Deck(name, "\n".join(lines) + "\n", measures, {"copies": copies, "vdd": vdd})


def update(search, deck, values):
    """Narrow each point's bracket to (greatest failing offset, least working offset)."""
    vdd = deck.plan["vdd"]
    tried = {}
    for point, offset, copy in deck.plan["copies"]:
        tried.setdefault(point, []).append((offset, values[f"y{copy}"] / vdd > DISTURBED))
    for point, found in tried.items():
        found.sort()
        failing = [offset for offset, disturbed in found if disturbed]
        working = [offset for offset, disturbed in found if not disturbed]
        old = search.brackets.get(point)
        bad = max(failing) if failing else (old[0] if old else None)
        good = min(working) if working else (old[1] if old else None)
        where = f"{search.target.name} {search.kind} of {search.pin} at point {point}"
        if bad is None or good is None:
            edge = "works" if bad is None else "fails"
            raise CharacteriseError(f"{where}: every first offset {edge}, from {found[0][0]:g} to {found[-1][0]:g} ns")
        if failing and working and max(failing) > min(working):
            raise CharacteriseError(f"{where}: fails at {max(failing):g} ns but works at {min(working):g} ns")
        search.brackets[point] = (bad, good)


def table(search):
    """The least working offset at each grid point, worst over the side states."""
    missing = [point for point in search.points() if point not in search.brackets]
    if missing:
        raise CharacteriseError(f"{search.target.name} {search.kind} of {search.pin} misses a grid point, "
                                f"first {missing[0]}")
    rows = [[None] * len(CLOCK_SLEWS) for _ in DATA_SLEWS]
    for (k, i, j), (bad, good) in search.brackets.items():
        rows[i][j] = good if rows[i][j] is None else max(rows[i][j], good)
    return rows


def characterise_constraints(studies, jobs=0):
    """studies: (target, corner, folder); every search moves one run at a time, all on one pool."""
    found = [(study, searches(*study[:2])) for study in studies]
    for run in range(RUNS):
        batch = [(search, constraint_deck(search, run), study[2]) for study, group in found for search in group]
        values = run_all([(deck, folder / deck.name) for _, deck, folder in batch], jobs)
        for (search, deck, _), result in zip(batch, values):
            update(search, deck, result)
    results = []
    for (target, corner, _), group in found:
        tables = {}
        for search in group:
            tables.setdefault(search.pin, {})[search.kind] = table(search)
        results.append({"cell": target.name, "corner": corner.name, "clock": target.clock,
                        "data_slews": list(DATA_SLEWS), "clock_slews": list(CLOCK_SLEWS), "pins": tables})
    return results
