from dataclasses import dataclass, field

from . import function
from .decks import SLEWS, CharacteriseError, Deck, header, node_map, number, ramp_ns, run_all

# each search as Liberty publishes it: (kind, timing_type, table)
KINDS = (("setup", "setup_rising", "fall_constraint"), ("hold", "hold_falling", "rise_constraint"))

# data slew by clock slew, both 20% to 80%
DATA_SLEWS = (SLEWS[0], SLEWS[2], SLEWS[4])
CLOCK_SLEWS = (SLEWS[0], SLEWS[2], SLEWS[4])

# every preceding code is tried at this grid point, (data, clock) index
CODE_POINT = (1, 1)

# offsets are from the clock's 50% point to the data's, positive when the data is safer; runs 1 and 2
# try every preceding code at the code point, and runs 3 and 4 search every point from the worst one
RUNS = 4
CODE_RUN = 1
CODE_FIRST = 9
CODE_OFFSETS = 9
FIRST_OFFSETS = 17
LAST_OFFSETS = 9
INNER_OFFSETS = 3
SPAN_NS = 0.3

# the output is disturbed once it moves this share of VDD off its right level
DISTURBED = 0.1
LOAD_PF = 0.001

# the clock of every copy, between 50% points; the inputs take the measured state as CLK's fall ends
START_NS = 0.2
HIGH_NS = 2.5
LOW_NS = 2.5
MOVE_SLEW = SLEWS[0]
EVALUATE_NS = 2.0
HOLD_WATCH_NS = 1.5

# breakpoints every 20 ps over the race of data and clock and a 100 ps step limit elsewhere put twelve
# measured edges within 2 ps of runs with a 2 ps step limit and reltol=1e-4
FINE_STEP_NS = 0.02
FINE_AFTER_NS = 0.1
MAX_STEP_NS = 0.1
TRAN_OPTIONS = "reltol=1e-3 trtol=1"


@dataclass
class Search:
    """One constraint of one data pin of a dynamic cell, over every grid point and side state.

    setup: the data falls before the clock rises, from a state whose output would rise.
    hold: the data rises after the clock falls, from a state whose output stays low.
    Each copy first evaluates a preceding code of the data inputs and precharges. A lane is
    (side state, data slew, clock slew, preceding code), and its levels map offset to the
    output's disturbance as a share of VDD."""
    target: object
    corner: object
    pin: str
    kind: str
    states: list
    pins: list
    levels: dict = field(default_factory=dict)
    chosen: dict = field(default_factory=dict)

    def points(self):
        return [(i, j) for i in range(len(DATA_SLEWS)) for j in range(len(CLOCK_SLEWS))]

    def code(self, code_number):
        return {pin: (code_number >> (len(self.pins) - 1 - bit)) & 1 for bit, pin in enumerate(self.pins)}

    def codes(self):
        return range(2 ** len(self.pins))

    def describe(self, lane):
        k, i, j, code_number = lane
        code = " ".join(f"{pin}={level}" for pin, level in self.code(code_number).items())
        return (f"{self.target.name} {self.kind} of {self.pin} at data {DATA_SLEWS[i]:g} ns, "
                f"clock {CLOCK_SLEWS[j]:g} ns, {function.when(self.sides(k)) or 'alone'}, after {code}")

    def sides(self, k):
        return {name: level for name, level in self.states[k].items() if name not in (self.target.clock, self.pin)}


def searches(target, corner):
    clock = target.clock
    pins = [pin for pin in target.inputs if pin != clock]
    found = []
    for pin in pins:
        states = [state for state in function.sensitising(function.parse(target.functions[target.outputs[0]]),
                                                         pin, target.inputs) if state.get(clock) == 1]
        if not states:
            raise CharacteriseError(f"{target.name}: {pin} moves no output during evaluate")
        for kind, _, _ in KINDS:
            found.append(Search(target, corner, pin, kind, states, pins))
    return found


def bracket(search, lane):
    """(greatest failing offset, least working offset) of a lane, None where none was tried."""
    levels = search.levels.get(lane, {})
    failing = [offset for offset, level in levels.items() if level > DISTURBED]
    working = [offset for offset, level in levels.items() if level <= DISTURBED]
    bad, good = (max(failing) if failing else None), (min(working) if working else None)
    if bad is not None and good is not None and bad > good:
        raise CharacteriseError(f"{search.describe(lane)}: fails at {bad:g} ns but works at {good:g} ns")
    return bad, good


def estimate(search, lane):
    """The offset at which the disturbance crosses its limit, straight between the bracket's ends."""
    bad, good = bracket(search, lane)
    levels = search.levels[lane]
    if bad is None:
        return good
    return bad + (good - bad) * (levels[bad] - DISTURBED) / (levels[bad] - levels[good])


def ramps(point):
    i, j = point
    return ramp_ns(DATA_SLEWS[i]), ramp_ns(CLOCK_SLEWS[j])


def legal(search, point):
    """The offsets that keep the data edge inside its own clock phase."""
    data, clock = ramps(point)
    if search.kind == "setup":
        return -(EVALUATE_NS + clock / 2 - data / 2), LOW_NS - (data + clock) / 2 - ramp_ns(MOVE_SLEW)
    return -(HIGH_NS - (data + clock) / 2), HIGH_NS


def spread(low, high, count):
    return [low + (high - low) * n / (count - 1) for n in range(count)]


def inside(low, high, count):
    step = (high - low) / (count + 1)
    return [low + step * (n + 1) for n in range(count)]


def first_offsets(search, point, count):
    data, clock = ramps(point)
    span = SPAN_NS + (data + clock) / 2
    low, high = legal(search, point)
    return spread(max(-span, low), min(span, high), count)


def leader(search, k, numbers):
    """The code whose copy needs the greatest offset, by its least working offset and then by the
    estimate between its bracket's ends; the lowest code wins a tie."""
    best, key = None, None
    for code_number in numbers:
        lane = (k, *CODE_POINT, code_number)
        bad, good = bracket(search, lane)
        rank = (good, estimate(search, lane) if bad is not None else float("-inf"))
        if key is None or rank > key:
            best, key = code_number, rank
    return best


def contenders(search, k):
    """The codes that may still be the worst: those whose least working offset lies above every
    other code's greatest failing one."""
    brackets = {code_number: bracket(search, (k, *CODE_POINT, code_number)) for code_number in search.codes()}
    return [code_number for code_number, (low, good) in brackets.items() if low is not None
            and all(other == code_number or bad is None or good > bad for other, (bad, _) in brackets.items())]


def plan(search, run):
    """{lane: offsets} for one run."""
    lanes = {}
    for k in range(len(search.states)):
        if run == 0:
            for code_number in search.codes():
                lanes[(k, *CODE_POINT, code_number)] = first_offsets(search, CODE_POINT, CODE_FIRST)
        elif run == CODE_RUN:
            for code_number in contenders(search, k):
                lane = (k, *CODE_POINT, code_number)
                lanes[lane] = inside(*bracket(search, lane), CODE_OFFSETS)
        else:
            for point in search.points():
                lane = (k, *point, search.chosen[k])
                if point == CODE_POINT:
                    lanes[lane] = inside(*bracket(search, lane), INNER_OFFSETS)
                elif lane in search.levels:
                    lanes[lane] = inside(*bracket(search, lane), LAST_OFFSETS)
                else:
                    lanes[lane] = first_offsets(search, point, FIRST_OFFSETS)
    if run > CODE_RUN:
        for lane in [lane for lane in lanes if lane in search.levels]:
            if dominated(search, lane):
                del lanes[lane]
    return lanes


def dominated(search, lane):
    """A side state whose least working offset lies below another state's greatest failing one
    cannot set the table at that point."""
    k, i, j, _ = lane
    good = bracket(search, lane)[1]
    for other in range(len(search.states)):
        rival = (other, i, j, search.chosen[other])
        if other != k and rival in search.levels:
            bad = bracket(search, rival)[0]
            if bad is not None and good <= bad:
                return True
    return False


def waves(search, lane, offset):
    """Clock and input waveforms of one copy as (time ns, volts) lists, the span of the race between
    data and clock, and the window in which the output is watched."""
    k, i, j, code_number = lane
    vdd = search.corner.vdd
    data, clock = ramps((i, j))
    move = ramp_ns(MOVE_SLEW)
    rise = START_NS + clock / 2
    fall = rise + HIGH_NS
    again = fall + LOW_NS
    clock_wave = [(0, 0), (rise - clock / 2, 0), (rise + clock / 2, vdd), (fall - clock / 2, vdd), (fall + clock / 2, 0),
                  (again - clock / 2, 0), (again + clock / 2, vdd)]
    moved = fall + clock / 2
    state = {**search.sides(k), search.pin: 1 if search.kind == "setup" else 0}
    code = search.code(code_number)
    inputs = {}
    for pin in search.pins:
        wave = [(0, code[pin] * vdd)]
        if code[pin] != state[pin]:
            wave += [(moved, code[pin] * vdd), (moved + move, state[pin] * vdd)]
        inputs[pin] = wave
    if search.kind == "setup":
        middle = again - offset
        watch = again + clock / 2 + EVALUATE_NS
        start = middle - data / 2
        critical = (again - clock / 2, max(again + clock / 2, start + data))
    else:
        last = again + HIGH_NS
        clock_wave += [(last - clock / 2, vdd), (last + clock / 2, 0)]
        middle = last + offset
        watch = middle + data / 2 + HOLD_WATCH_NS
        start = middle - data / 2
        critical = (min(start, last - clock / 2), last + clock / 2)
    if start < moved + move - 1e-9:
        raise CharacteriseError(f"{search.describe(lane)}: offset {offset:g} ns starts the data before the inputs settle")
    level = state[search.pin] * vdd
    inputs[search.pin] += [(start, level), (start + data, vdd - level)]
    return clock_wave, inputs, critical, (again + clock / 2, watch)


def vector(points):
    return "[ " + " ".join(f"{number(time * 1e-9)} {number(volts)}" for time, volts in points) + " ]"


def fine_steps(critical):
    """Breakpoints every fine step from the start of the race between clock and data until a while
    after it ends; ngspice takes every point of a PWL source as a breakpoint, which costs less
    than a small step limit over the whole run."""
    start, end = critical[0] - FINE_STEP_NS, critical[1] + FINE_AFTER_NS
    count = int((end - start) / FINE_STEP_NS) + 1
    return [(0.0, 0.0)] + [(start + FINE_STEP_NS * n, 0.0) for n in range(count + 1)]


def constraint_deck(search, run, lanes=None):
    target, corner, clock = search.target, search.corner, search.target.clock
    vdd = corner.vdd
    (output,) = target.outputs
    lanes = plan(search, run) if lanes is None else lanes
    lines = [f"* {target.name} {search.kind} of {search.pin}, run {run + 1}, {corner.name}"]
    lines += header(corner, target)
    # a pass or fail by 10% of VDD needs no finer tolerance; the fine breakpoints set the steps that matter
    lines += [f".options {TRAN_OPTIONS}", f"vdd vdd 0 {number(vdd)}", "vss vss 0 0",
              "vclk clk 0 pwl(0 0 1n 0)", "vsteps steps 0 pwl(0 0 1n 0)", "rsteps steps 0 1meg"]
    inputs = {clock: "clk"}
    for pin in search.pins:
        lines.append(f"v{pin.lower()} in_{pin.lower()} 0 pwl(0 0 1n 0)")
        inputs[pin] = f"in_{pin.lower()}"
    lines.append(f"x1 {' '.join(node_map(target, '', inputs, {output: 'out'}))} {target.name}")
    lines.append(f"cload out 0 {number(LOAD_PF * 1000)}f")
    lines += [".control", "save v(out)"]
    measures, slots = [], []
    for lane, offsets in lanes.items():
        for offset in offsets:
            clock_wave, input_waves, critical, (begin, watch) = waves(search, lane, offset)
            name = f"y_{len(slots)}"
            lines.append(f"alter @vclk[pwl] = {vector(clock_wave)}")
            for pin in search.pins:
                lines.append(f"alter @v{pin.lower()}[pwl] = {vector(input_waves[pin])}")
            lines.append(f"alter @vsteps[pwl] = {vector(fine_steps(critical))}")
            lines.append(f"tran 1p {number(watch + 0.05)}n 0 {number(MAX_STEP_NS * 1000)}p")
            if search.kind == "setup":
                lines.append(f"meas tran {name} find v(out) at={number(watch)}n")
            else:
                lines.append(f"meas tran {name} max v(out) from={number(begin)}n to={number(watch)}n")
            lines.append("destroy all")
            measures.append(name)
            slots.append((lane, offset, name))
    lines += [".endc", ".end"]
    deck_name = f"{search.pin}_{search.kind}_{run + 1}"
    return Deck(deck_name, "\n".join(lines) + "\n", measures, {"slots": slots, "vdd": vdd, "run": run})


def update(search, deck, values):
    """Record each copy's disturbance and check that every lane it tried is bracketed; after the
    code run, take the worst code of each side state."""
    vdd, run = deck.plan["vdd"], deck.plan["run"]
    tried = set()
    for lane, offset, name in deck.plan["slots"]:
        search.levels.setdefault(lane, {})[offset] = values[name] / vdd
        tried.add(lane)
    for lane in sorted(tried):
        if bracket(search, lane)[1] is None:
            raise CharacteriseError(f"{search.describe(lane)}: every offset fails, up to {max(search.levels[lane]):g} ns")
    leaders = {k: leader(search, k, search.codes()) for k in range(len(search.states))} if run == 0 else {}
    for lane in sorted(tried):
        # a code milder than the worst may work at every first offset
        if bracket(search, lane)[0] is None and not (run == 0 and lane[3] != leaders[lane[0]]):
            raise CharacteriseError(f"{search.describe(lane)}: every offset works, down to "
                                    f"{min(search.levels[lane]):g} ns")
    if run == CODE_RUN:
        search.chosen = {k: leader(search, k, search.codes()) for k in range(len(search.states))}


def table(search):
    """The least working offset at each grid point, worst over the side states, each from its chosen code."""
    rows = [[None] * len(CLOCK_SLEWS) for _ in DATA_SLEWS]
    for i, j in search.points():
        for k in range(len(search.states)):
            lane = (k, i, j, search.chosen.get(k))
            if lane not in search.levels:
                raise CharacteriseError(f"{search.target.name} {search.kind} of {search.pin} misses a grid point, "
                                        f"first {(k, i, j)}")
            good = bracket(search, lane)[1]
            rows[i][j] = good if rows[i][j] is None else max(rows[i][j], good)
    return rows


def run_searches(found, jobs=0):
    """found: (search, folder) pairs; every search moves one run at a time, all on one pool."""
    for run in range(RUNS):
        batch = [(search, constraint_deck(search, run), folder) for search, folder in found]
        values = run_all([(deck, folder / deck.name) for _, deck, folder in batch], jobs)
        for (search, deck, _), result in zip(batch, values):
            update(search, deck, result)


def characterise_constraints(studies, jobs=0):
    """studies: (target, corner, folder)."""
    found = [(study, searches(*study[:2])) for study in studies]
    run_searches([(search, study[2]) for study, group in found for search in group], jobs)
    results = []
    for (target, corner, _), group in found:
        tables, preceding = {}, {}
        for search in group:
            tables.setdefault(search.pin, {})[search.kind] = table(search)
            preceding.setdefault(search.pin, {})[search.kind] = [
                search.code(search.chosen[k]) for k in range(len(search.states))]
        results.append({"cell": target.name, "corner": corner.name, "clock": target.clock,
                        "data_slews": list(DATA_SLEWS), "clock_slews": list(CLOCK_SLEWS), "pins": tables,
                        "preceding": preceding})
    return results
