"""Writes the filter_*.txt cases in the layout of the ngspice output of benches/filtw1.sp and filtw2.sp:
python3 filter_cases.py."""

from pathlib import Path

SUPPLY = 1.2
STEPS = 14
START = 200e-12

# shortest and longest pulse of each deck, s
W1 = (50e-12, 1.5e-9)
W2 = (50e-12, 3e-9)

# ngspice prints the title line of the deck in lower case
TITLES = {"filtw1": "filtw1: longest high and low pulse on a that does not reach y, wv_filtw1_1",
          "filtw2": "filtw2: longest high and low pulse on a that does not reach y, wv_filtw2_1"}

HEADER = """
Note: No compatibility mode selected!


Circuit: {title}

"""

STEP_HEADER = """Reset re-loads circuit {title}

Circuit: {title}

Doing analysis at TEMP = 25.000000 and TNOM = 27.000000

Using SPARSE 1.3 as Direct Linear Solver

Initial Transient Solution
--------------------------

Node                                   Voltage
----                                   -------
vdd                                        1.2
yhigh                              5.41465e-08
ahigh                                        0
ylow                                       1.2
alow                                       1.2

 Reference value :  0.00000e+00
No. of Data Rows : 860
"""

TAIL = "Note: Simulation executed from .control section \nNote: Starting dynamic gmin stepping\n"


def swing(width_ps, threshold_ps):
    """How far Y moves from its rest level for a pulse of this width, V; half the supply at the threshold."""
    return min(max(SUPPLY / 2 + 0.05 * (width_ps - threshold_ps), 0.005), 1.235)


def bisect(bracket, threshold_ps, offset=None, wrong_end=None):
    """Each step's trial in ps and Y's swing, bisected as filtpulse.inc does in seconds.
    offset = (step, ps) moves that step's trial off the midpoint; at step wrong_end the deck moves
    the other end of the bracket."""
    rejected, reached = bracket
    found = []
    for step in range(STEPS):
        if step < 2:
            trial = bracket[step]
        else:
            trial = (rejected + reached) / 2
            if offset and offset[0] == step:
                trial += offset[1] * 1e-12
        moved = swing(trial * 1e12, threshold_ps)
        found.append((trial * 1e12, moved))
        if step > 1:
            if (moved > SUPPLY / 2) != (step == wrong_end):
                reached = trial
            else:
                rejected = trial
    return found


def line(name, value, time=None):
    at = "" if time is None else f" at=  {time:.6e}"
    return f"{name:<20}=  {value:.6e}{at}"


def records(step, high, low):
    (high_ps, high_swing), (low_ps, low_swing) = high, low
    return [line("supply", SUPPLY),
            line("high_peak", high_swing, START + high_ps * 1e-12 + 430e-12),
            line("low_trough", SUPPLY - low_swing, START + low_ps * 1e-12 + 445e-12),
            f"step = {step}",
            f"high_ps = {high_ps:g}",
            f"low_ps = {low_ps:g}"]


def run(high, low, bracket=W1, high_change=None, low_change=None):
    """The steps' lines for a high and a low threshold in ps."""
    highs = bisect(bracket, high, **(high_change or {}))
    lows = bisect(bracket, low, **(low_change or {}))
    return [records(step, *pair) for step, pair in enumerate(zip(highs, lows))]


def output(steps, open_last=False, deck="filtw1"):
    title = TITLES[deck]
    text = "written by tests/cases/benches/filter_cases.py\n" + HEADER.format(title=title)
    for number, lines in enumerate(steps):
        text += STEP_HEADER.format(title=title) + "filtbench begin\n" + "".join(f"{entry}\n" for entry in lines)
        if open_last and number == len(steps) - 1:
            return text
        text += "filtbench end\n"
    return text + TAIL


def edited(steps, step, change):
    """The steps with change(lines) applied to one step's lines."""
    copy = [list(lines) for lines in steps]
    copy[step] = change(copy[step])
    return copy


def replaced(name, value):
    return lambda lines: [f"{name:<20}=  {value}" if entry.startswith(f"{name} ") else entry for entry in lines]


# thresholds in ps, chosen so that each case's longest rejected trial lands where its test wants it
HIGH_LONGER = (241.3, 236.2)
LOW_LONGER = (236.2, 241.3)
BASE = run(*HIGH_LONGER)

CASES = {
    "filter_high_longer.txt": output(BASE),
    "filter_low_longer.txt": output(run(*LOW_LONGER)),

    # one sense just past a limit of the specification, the other well inside
    "filter_w1_past_max.txt": output(run(500.6, 480.0)),
    "filter_w1_past_min.txt": output(run(230.0, 199.9)),
    "filter_w2_past_max.txt": output(run(1100.0, 1200.9, W2), deck="filtw2"),
    "filter_w2_past_min.txt": output(run(499.9, 560.0, W2), deck="filtw2"),

    # no bracket
    "filter_high_short_reaches.txt": output(run(40.0, 236.2)),
    "filter_low_short_reaches.txt": output(run(241.3, 40.0)),
    "filter_high_long_rejected.txt": output(run(1600.0, 236.2)),
    "filter_low_long_rejected.txt": output(run(241.3, 1600.0)),

    # the deck's bisection gone wrong
    "filter_high_off_midpoint.txt": output(run(*HIGH_LONGER, high_change={"offset": (7, 0.07)})),
    "filter_low_wrong_end.txt": output(run(*HIGH_LONGER, low_change={"wrong_end": 5})),

    # missing or garbled output
    "filter_no_block.txt": output([]),
    "filter_short.txt": output(BASE[:-1]),
    "filter_stopped.txt": output(BASE[:-1] + [BASE[-1][:3]], open_last=True),
    "filter_extra.txt": output(BASE + [records(STEPS, (241.3, 0.6), (236.2, 0.6))]),
    "filter_missing.txt": output(edited(BASE, 9, lambda lines: [entry for entry in lines
                                                               if not entry.startswith("low_trough")])),
    "filter_twice.txt": output(edited(BASE, 4, lambda lines: lines + [lines[-2]])),
    "filter_unparsed.txt": output(edited(BASE, 6, lambda lines: lines[:3] + ["Warning: vector yhigh is not available"]
                                        + lines[3:])),
    "filter_unexpected.txt": output(edited(BASE, 3, lambda lines: lines + ["half = 0.6"])),
    "filter_failed_measure.txt": output(edited(BASE, 11, lambda lines: [
        "Error: measure  high_peak  MAX : out of interval" if entry.startswith("high_peak") else entry
        for entry in lines])),
    "filter_nan.txt": output(edited(BASE, 10, replaced("high_peak", "nan"))),
    "filter_infinite.txt": output(edited(BASE, 10, replaced("low_trough", "1.000000e+999"))),
    "filter_step_numbered.txt": output(edited(BASE, 8, lambda lines: [
        "step = 9" if entry == "step = 8" else entry for entry in lines])),
}


if __name__ == "__main__":
    for name, text in CASES.items():
        (Path(__file__).parent / name).write_text(text)
