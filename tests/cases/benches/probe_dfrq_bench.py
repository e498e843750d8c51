import argparse
import re
import sys
from pathlib import Path
from types import SimpleNamespace

from wuvote.characteriser.decks import (MEASURE, NUMBER, CharacteriseError, Corner, Deck, header, number,
                                        run_deck)

ROOT = Path(__file__).resolve().parents[3]
SCHEMATIC = ROOT / "tests" / "cases" / "generator" / "probe_dfrq.cdl"
CELL = "probe_dfrq"

CORNER = Corner("tt_1p20V_27C", "tt", 1.2, 27.0)
SUPPLY = CORNER.vdd
LOAD_FF = 10
RAMP_NS = 0.05
HALF_PERIOD_NS = 5.0
STOP_NS = 70.0
# a 5 ps step limit reads every delay within 0.2 ps of a 2 ps limit at less than half the run time
STEP_PS = 5

LOW_BAND = 0.1
HIGH_BAND = 0.9
SETTLE_NS = 0.5

# A resistor to half the supply on each storage node draws about 3 uA, far above any leakage,
# so a latch that holds only by charge drifts to mid-supply within one phase.
# The keepers hold their node within about 35 mV of its rail against it.
STORAGE_NODES = ("m1", "s1")
LEAK_OHMS = 200e3

# D and RESET_B as (ns, level) steps, CLK rising at 5 ns and every 10 ns after it
D_STEPS = ((0, 1), (6.5, 0), (11, 1), (13, 0), (16.5, 1), (21, 0), (23, 1), (58, 0))
RESET_STEPS = ((0, 0), (2, 1), (27.5, 0), (36, 1), (52, 0), (53.5, 1))

# Q at its level over a window, CLK rising edges with the level Q takes, RESET_B falls
WINDOWS = (
    ("released_low", 0, 2.5, 4.95),
    ("captured_one", 1, 5.5, 14.95),
    ("captured_zero", 0, 15.5, 24.95),
    ("captured_again", 1, 25.5, 27.45),
    ("reset_clk_high", 0, 28.0, 44.95),
    ("captured_after_reset", 1, 45.5, 51.95),
    ("reset_clk_low", 0, 52.5, 54.95),
    ("captured_after_release", 1, 55.5, 64.95),
    ("captured_last", 0, 65.5, 69.95),
)
EDGES = ((5, 1), (15, 0), (25, 1), (45, 1), (55, 1), (65, 0))
RESETS = (27.5, 52)

# each latch node just before its latch opens again, where it must be near a rail whatever it holds
HOLD_ENDS = (tuple(("m1", 10 * cycle + 10) for cycle in range(7))
             + tuple(("s1", 10 * cycle + 5) for cycle in range(7)))
BEFORE_NS = 0.05

SUBCKT_END = re.compile(r"^\.ends\b", re.IGNORECASE)


class BenchError(Exception):
    pass


def device_nodes(text):
    nodes = set()
    for line in text.splitlines():
        words = line.split()
        if words and words[0][0] in "Mm":
            nodes |= set(words[1:5])
    return nodes


def spice_copy(text):
    """The CDL with its M devices as calls of the kit's subcircuits, and the leak on each storage node."""
    missing = [node for node in STORAGE_NODES if node not in device_nodes(text)]
    if missing:
        raise BenchError(f"the schematic has no node {', '.join(missing)} to load")
    lines, closed = [], False
    for line in text.splitlines():
        if SUBCKT_END.match(line.strip()) and not closed:
            lines.append(f"Vleak leak VSS {number(SUPPLY / 2)}")
            lines += [f"Rleak_{node} {node} leak {LEAK_OHMS:g}" for node in STORAGE_NODES]
            closed = True
        lines.append("X" + line if line[:1] in "Mm" else line)
    if not closed:
        raise BenchError("the schematic has no .ENDS")
    return "\n".join(lines) + "\n"


def source(name, steps):
    points = []
    for time, level in steps:
        if points:
            points.append(f"{number(time)}n {points[-1].split()[1]}")
        points.append(f"{number(time + RAMP_NS if points else time)}n {number(level * SUPPLY)}")
    return f"v{name} {name} 0 pwl({' '.join(points)})"


def measure_names():
    names = [f"q_{name}" for name, _, _, _ in WINDOWS]
    names += [f"clk_q_{index}" for index in range(len(EDGES))]
    names += [f"reset_q_{index}" for index in range(len(RESETS))]
    names += [f"{node}_before_{edge}" for node, edge in HOLD_ENDS]
    return names


def deck(netlist):
    half = SUPPLY / 2
    lines = [f"* {CELL} function at {CORNER.name}"]
    lines += header(CORNER, SimpleNamespace(netlist=netlist))
    lines += [f"vvdd vdd 0 {number(SUPPLY)}", "vvss vss 0 0",
              f"vclk clk 0 pulse(0 {number(SUPPLY)} {number(HALF_PERIOD_NS)}n {RAMP_NS}n {RAMP_NS}n "
              f"{number(HALF_PERIOD_NS - RAMP_NS)}n {number(2 * HALF_PERIOD_NS)}n)",
              source("d", D_STEPS), source("reset_b", RESET_STEPS),
              f"x1 q d reset_b clk vdd vss {CELL}", f"cload q 0 {LOAD_FF}f",
              f".tran {STEP_PS}p {number(STOP_NS)}n 0 {STEP_PS}p",
              ".control", "run"]

    for name, level, start, end in WINDOWS:
        kind = "min" if level else "max"
        lines.append(f"meas tran q_{name} {kind} v(q) from={number(start)}n to={number(end)}n")

    for index, (time, level) in enumerate(EDGES):
        sense = "rise" if level else "fall"
        lines.append(f"meas tran clk_q_{index} trig v(clk) val={number(half)} rise=1 td={number(time - 0.1)}n "
                     f"targ v(q) val={number(half)} {sense}=1 td={number(time - 0.1)}n")

    for index, time in enumerate(RESETS):
        lines.append(f"meas tran reset_q_{index} trig v(reset_b) val={number(half)} fall=1 td={number(time - 0.1)}n "
                     f"targ v(q) val={number(half)} fall=1 td={number(time - 0.1)}n")

    for node, edge in HOLD_ENDS:
        lines.append(f"meas tran {node}_before_{edge} find v(x1.{node}) at={number(edge - BEFORE_NS)}n")
    lines += [".endc", ".end"]
    return Deck(CELL, "\n".join(lines) + "\n", [])


def read_measures(text, where):
    """Every measure that printed a value; a failed measure is left out and judged as missing."""
    wanted = set(measure_names())
    found = {}
    for line in text.splitlines():
        match = MEASURE.match(line.strip())
        if not match or match[1] not in wanted:
            continue
        if not NUMBER.match(match[2]):
            raise CharacteriseError(f"{where}: measure {match[1]} reads {match[2]!r}, not a number")
        found[match[1]] = float(match[2])
    return found


def judge(values):
    """Each way in which the run departs from a D flip-flop with reset, as a line of text."""
    problems = []
    for name, level, start, end in WINDOWS:
        key = f"q_{name}"
        if key not in values:
            problems.append(f"{key}: no value")
        elif level and values[key] < HIGH_BAND * SUPPLY:
            problems.append(f"{key}: Q falls to {values[key]:.3f} V between {start:g} and {end:g} ns")
        elif not level and values[key] > LOW_BAND * SUPPLY:
            problems.append(f"{key}: Q rises to {values[key]:.3f} V between {start:g} and {end:g} ns")

    delays = [(f"clk_q_{index}", time) for index, (time, _) in enumerate(EDGES)]
    delays += [(f"reset_q_{index}", time) for index, time in enumerate(RESETS)]
    for key, time in delays:
        if key not in values:
            problems.append(f"{key}: Q does not cross VDD/2 after {time:g} ns")
        elif not 0 < values[key] * 1e9 <= SETTLE_NS:
            problems.append(f"{key}: {values[key] * 1e12:.1f} ps, outside 0 to {SETTLE_NS * 1e3:g} ps")

    for node, edge in HOLD_ENDS:
        key = f"{node}_before_{edge}"
        if key not in values:
            problems.append(f"{key}: no value")
        elif LOW_BAND * SUPPLY < values[key] < HIGH_BAND * SUPPLY:
            problems.append(f"{key}: {node} at {values[key]:.3f} V before the edge at {edge:g} ns, between the rails")
    return problems


def slowest(values):
    """The slowest CLK to Q rise and fall and RESET_B to Q in each clock phase, in ps."""
    found = {}
    for sense, level in (("rise", 1), ("fall", 0)):
        keys = [f"clk_q_{index}" for index, (_, edge) in enumerate(EDGES) if edge == level]
        found[f"clk_q_{sense}"] = max(values[key] for key in keys) * 1e12
    found["reset_q_clk_high"] = values["reset_q_0"] * 1e12
    found["reset_q_clk_low"] = values["reset_q_1"] * 1e12
    return found


def run(schematic, folder):
    try:
        text = Path(schematic).read_text()
    except OSError as error:
        raise BenchError(f"cannot read {schematic}: {error.strerror}")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / f"{CELL}.spice"
    netlist.write_text(spice_copy(text))
    run_deck(deck(netlist), folder)
    return read_measures((folder / "ngspice.out").read_text(), folder / "ngspice.out")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--schematic", default=SCHEMATIC)
    parser.add_argument("--out", required=True, type=Path)
    arguments = parser.parse_args(argv)
    try:
        values = run(arguments.schematic, arguments.out)
    except (BenchError, CharacteriseError) as error:
        print(f"{CELL}: {error}", file=sys.stderr)
        return 2
    for key in measure_names():
        print(f"{key} = {values[key]:.6g}" if key in values else f"{key} = none")
    problems = judge(values)
    for problem in problems:
        print(f"FAIL {problem}")
    if problems:
        return 1
    for key, value in slowest(values).items():
        print(f"{key}_ps = {value:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
