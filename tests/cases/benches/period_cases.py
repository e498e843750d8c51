"""Writes the period_*.txt cases in the layout of benches/npperiod.sp's output: python3 period_cases.py."""

from pathlib import Path

CODES = (0, 7, 0, 3, 1, 5, 2, 6, 4, 7, 0)
SUPPLY = 1.2
RAMP = 50e-12

BISECTION = [(4000, 1), (2050, 1), (1075, 1), (587.5, 0), (831.25, 0), (953.125, 0), (1014.06, 1), (983.592, 0),
             (998.826, 0), (1006.44, 1), (1002.63, 1), (1000.73, 1), (999.778, 0), (1000.25, 1), (1000.01, 1),
             (999.894, 0), (999.952, 0), (999.981, 0)]
BELOW = BISECTION + [(999.995, 1), (999.988, 0), (999.992, 1)]
ABOVE = BISECTION + [(999.995, 0), (1000, 0), (1000, 0)]
NONE = [(4000, 0), (2050, 0), (3025, 0), (3512.5, 0), (3756.25, 0), (3878.12, 0), (3939.06, 0), (3969.53, 0),
        (3984.77, 0), (3992.39, 0), (3996.19, 0), (3998.1, 0), (3999.05, 0), (3999.53, 0), (3999.77, 0),
        (3999.89, 0), (3999.94, 0), (3999.97, 0), (3999.98, 0), (3999.99, 0), (3999.99, 0)]

# ps at the Y = 1 cycles 1, 3, 5, 7 and 9, with each delay's slowest in a different cycle
EDGES = {"evaluate_delay": (100, 106, 90, 95, 92), "precharge_delay": (53, 50, 45, 48, 47),
         "precharge_x": (65, 58.5, 60, 68.9, 62)}

# a failing run has Y of code 101 short of 0.9 VDD
SHORT_CYCLE, SHORT_LEVEL = 5, 1.0

HEADER = """
Note: No compatibility mode selected!


Circuit: * npbench case

Doing analysis at TEMP = 25.000000 and TNOM = 27.000000

Using SPARSE 1.3 as Direct Linear Solver

"""


def line(name, value, extra=""):
    return f"{name:<20}=  {value:.6e}{extra}\n"


def run(period_ps, verdict, edges=None, codes=CODES, level_right=True):
    period = period_ps * 1e-12
    text = f"No. of Data Rows : {int(12 * period / 0.987e-12)}\nnpbench begin\nperiod_ps = {period_ps:g}\n"
    text += line("supply", SUPPLY)
    rising = 0
    for cycle, code in enumerate(codes):
        start = period / 2 + cycle * period
        high = bin(code).count("1") >= 2
        text += f"cycle = {cycle}\n"
        text += line("evaluate_start", start + 0.1 * RAMP)
        text += line("evaluate_end", start + period / 2 + 0.1 * RAMP)
        text += line("precharge_end", start + period + 0.1 * RAMP)
        for pin, weight in zip("abc", (4, 2, 1)):
            text += line(f"in_{pin}", SUPPLY if code & weight else 0.0)
        evaluated = 1.19 if high else -0.16
        if cycle == SHORT_CYCLE and not level_right:
            evaluated = SHORT_LEVEL
        text += line("y_eval", evaluated)
        text += line("y_pre", 4e-3)
        if edges is not None and high:
            text += f"edge = {cycle}\n"
            rise, fall = start + RAMP / 2, start + period / 2 + RAMP / 2
            for name, trigger in (("evaluate_delay", rise), ("precharge_delay", fall), ("precharge_x", fall)):
                delay = edges[name][rising] * 1e-12
                text += line(name, delay, f" targ=  {trigger + delay:.6e} trig=  {trigger:.6e}")
            rising += 1
    return text + f"verdict = {verdict}\nnpbench end\n"


def case(runs, edges=EDGES, disagreeing=(), changed=None):
    """The runs' levels follow their verdicts except in the disagreeing runs; changed gives a run other codes."""
    changed = changed or {}
    text = f"written by tests/cases/benches/period_cases.py\n{HEADER}"
    for number, (period_ps, verdict) in enumerate(runs):
        level_right = bool(verdict) != (number in disagreeing)
        text += run(period_ps, verdict, edges if number == 0 else None, changed.get(number, CODES), level_right)
    return text + "Note: Simulation executed from .control section \n"


def reversed_edges():
    return {name: tuple(reversed(values)) for name, values in EDGES.items()}


CASES = {
    "period_below.txt": case(BELOW),
    "period_above.txt": case(ABOVE, reversed_edges()),
    "period_disagree.txt": case(BELOW[:5] + [(953.125, 1)] + BELOW[6:], disagreeing={5}),
    "period_none.txt": case(NONE),
    "period_short.txt": case(BELOW[:-1]),
    "period_cycle_missing.txt": case(BELOW, changed={20: CODES[:-1]}),
    "period_code_missing.txt": case(BELOW, changed={20: CODES[:8] + (0,) + CODES[9:]}),
}


if __name__ == "__main__":
    for name, text in CASES.items():
        (Path(__file__).parent / name).write_text(text)
