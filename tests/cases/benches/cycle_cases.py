"""Writes the cases_*.txt and cascade_*.txt cases in the layout of the npcases and npcascade decks' output:
python3 cycle_cases.py."""

from pathlib import Path

SUPPLY = 1.2
STAGES = 4

# A is the high bit
CASE_CODES = (0, 7, 4, 7, 2, 7, 1, 6, 3, 5, 6, 6, 3, 3, 5, 5, 7, 7)
WALK = (0, 4, 0, 2, 6, 2, 0, 1, 5, 1, 3, 7, 5, 7, 6, 4, 5, 4, 6, 7, 3, 2, 3, 1, 0)

HEADER = """
Note: No compatibility mode selected!


Circuit: * npbench case

Doing analysis at TEMP = 25.000000 and TNOM = 27.000000

Using SPARSE 1.3 as Direct Linear Solver

Initial Transient Solution
--------------------------

Node                                   Voltage
----                                   -------
clk                                          0
y                                  2.19926e-08


No. of Data Rows : 19443
"""


def line(name, value):
    return f"{name:<20}=  {value:.6e}\n"


def majority(a, b, c):
    return int(a + b + c >= 2)


def output(codes, levels):
    """levels(cycle, code) gives the cycle's Y figures as (name, volts) in the deck's order."""
    text = f"written by tests/cases/benches/cycle_cases.py\n{HEADER}npbench begin\n" + line("supply", SUPPLY)
    for cycle, code in enumerate(codes):
        text += f"cycle = {cycle}\n"
        text += line("evaluate_end", 1.005e-9 + cycle * 1e-9)
        text += line("precharge_end", 1.505e-9 + cycle * 1e-9)
        for pin, weight in zip("abc", (4, 2, 1)):
            text += line(f"in_{pin}", SUPPLY if code & weight else 0.0)
        text += "".join(line(name, volts) for name, volts in levels(cycle, code))
    return text + "npbench end\nNote: Simulation executed from .control section \n"


def bits(code):
    return [(code >> shift) & 1 for shift in (2, 1, 0)]


# npcases

def cases(high, low, pre, changed=None, codes=CASE_CODES):
    """changed maps a cycle to the figures it prints instead of the defaults."""
    changed = changed or {}

    def levels(cycle, code):
        figures = {"y_eval": high if majority(*bits(code)) else low, "y_pre": pre, **changed.get(cycle, {})}
        return list(figures.items())

    return output(codes, levels)


# each level a hair inside its limit of 0.9 or 0.1 VDD
RIGHT = {"high": 1.081, "low": 0.119, "pre": 0.119}
REAL = {"high": 1.19, "low": -0.15, "pre": 0.01}

# the least high, greatest low and greatest precharged level first in their kind, then last
LEVELS = {0: {"y_eval": 0.05, "y_pre": 0.09}, 1: {"y_eval": 1.1}}
LEVELS_SWAPPED = {6: {"y_eval": 0.05}, 17: {"y_eval": 1.1, "y_pre": 0.09}}

# cycle 2 reads B alone where the deck drives A alone
OTHER_CODE = CASE_CODES[:2] + (2,) + CASE_CODES[3:]


# npcascade

def cascade(changed=None, codes=WALK):
    """Y of each stage at 1.19 or -0.2 V unless changed; stage k > 1 takes maj(Y of stage k-1, B, C)."""
    changed = changed or {}

    def levels(cycle, code):
        a, b, c = bits(code)
        want, figures = majority(a, b, c), {}
        for stage in range(1, STAGES + 1):
            if stage > 1:
                want = majority(want, b, c)
            figures[f"y{stage}_eval"] = 1.19 if want else -0.2
        figures.update({f"y{stage}_pre": 5e-3 for stage in range(1, STAGES + 1)})
        figures.update(changed.get(cycle, {}))
        return list(figures.items())

    return output(codes, levels)


# two stages of code 101 high by unequal margins, in either order
UNEQUAL = {8: {"y2_eval": 1.15, "y4_eval": 1.1}}
UNEQUAL_SWAPPED = {8: {"y2_eval": 1.1, "y4_eval": 1.15}}
CASCADE_LEVELS = {0: {"y1_eval": 0.05, "y3_eval": -0.15}, 2: {"y2_pre": 0.09}, 20: {"y4_pre": 1e-3}}
CASCADE_LEVELS_SWAPPED = {0: {"y1_eval": -0.15, "y3_eval": 0.05}, 2: {"y2_pre": 1e-3}, 20: {"y4_pre": 0.09}}

# the last code moves to 011, so 001 to 000 is never taken and 001 to 011 twice
SHORT_WALK = WALK[:-1] + (3,)


CASES = {
    "cases_right.txt": cases(**RIGHT),
    "cases_wrong.txt": cases(**RIGHT, changed={7: {"y_eval": 1.079}}),
    "cases_levels.txt": cases(**REAL, changed=LEVELS),
    "cases_levels_swapped.txt": cases(**REAL, changed=LEVELS_SWAPPED),
    "cases_cycle_missing.txt": cases(**RIGHT, codes=CASE_CODES[:-1]),
    "cases_cycle_extra.txt": cases(**RIGHT, codes=CASE_CODES + (0,)),
    "cases_other_code.txt": cases(**RIGHT, codes=OTHER_CODE),
    "cascade_right.txt": cascade(UNEQUAL),
    "cascade_swapped.txt": cascade(UNEQUAL_SWAPPED),
    "cascade_wrong.txt": cascade({**UNEQUAL, 11: {"y3_eval": 1.079}}),
    "cascade_levels.txt": cascade({**UNEQUAL, **CASCADE_LEVELS}),
    "cascade_levels_swapped.txt": cascade({**UNEQUAL_SWAPPED, **CASCADE_LEVELS_SWAPPED}),
    "cascade_short_walk.txt": cascade(UNEQUAL, SHORT_WALK),
    "cascade_cycle_missing.txt": cascade(UNEQUAL, WALK[:-1]),
    "cascade_cycle_extra.txt": cascade(UNEQUAL, WALK + (4,)),
}


if __name__ == "__main__":
    for name, text in CASES.items():
        (Path(__file__).parent / name).write_text(text)
