"""Writes the sequence_*.txt and setup_*.txt cases in the layout of the output of benches/npsequence.sp and
of the setup deck of benches/npretention.py: python3 retention_cases.py."""

from pathlib import Path

SUPPLY = 1.08
RISE1 = 2.61e-9
# the clock's high times of copies 0 to 5 and 6 to 11, s, and its low time
HIGHS = (2e-6,) * 6 + (200e-9,) * 6
LOW = 2.5e-9
SETTLED = 1e-9
SETUP_WINDOW = 200e-9
SETUP_RISE = 5.3e-9

HEADER = """
Note: No compatibility mode selected!


Circuit: {title}

Doing analysis at TEMP = 125.000000 and TNOM = 27.000000

No. of Data Rows : 4389
"""


def measure(name, value):
    return f"{name:<20}=  {value:.6e}\n"


def failed(name, card):
    return f"Error: measure  {name}  when(WHEN) : out of interval\n meas tran {name} {card} failed!\n"


def sequence_copy(number, high, lost=(None, None), start=(-0.13, -0.19)):
    fall1 = RISE1 + high
    rise2 = fall1 + LOW
    fall2 = rise2 + high
    text = f"copy = {number}\n"
    text += measure("rise1", RISE1) + measure("fall1", fall1) + measure("rise2", rise2) + measure("fall2", fall2)
    for evaluate, rise in ((1, RISE1), (2, rise2)):
        text += measure(f"y_start{evaluate}", start[evaluate - 1])
        crossing = lost[evaluate - 1]
        if crossing is None:
            text += failed(f"lost{evaluate}", f"when v(y{number})=0.54 rise=1 td={rise + SETTLED:g}")
        else:
            text += measure(f"lost{evaluate}", rise + crossing)
    return text


def sequence(changes=None, highs=HIGHS, order=None):
    """changes: {copy: (lost, start)} with lost and start per evaluate, lost in s after that evaluate's rise."""
    changes = changes or {}
    text = HEADER.format(title="npsequence: wv_majnp_1 after an evaluate with one input alone high") + "npbench begin\n"
    text += measure("supply", SUPPLY)
    for number in order or range(len(highs)):
        lost, start = changes.get(number, ((None, None), (-0.13, -0.19)))
        text += sequence_copy(number, highs[number], lost, start)
    return text + "npbench end\n"


def setup_run(number, lost=None, settled=0.01, title="npsetup"):
    text = f"\nReset re-loads circuit {title}\n\nDoing analysis at TEMP = 125.000000 and TNOM = 27.000000\n"
    text += "npbench begin\n" + measure("supply", SUPPLY) + f"copy = {number}\n" + measure("clock_rise", SETUP_RISE)
    text += measure("y_settled", settled)
    if lost is None:
        text += failed("lost", f"when v(out)=0.54 rise=1 td={SETUP_RISE:g}")
    else:
        text += measure("lost", SETUP_RISE + lost)
    return text + measure("y_end", 0.02) + "npbench end\n"


def setup(runs):
    """runs: (number, lost, settled) of each run in order."""
    return HEADER.format(title="npsetup: wv_majnp_1 with each data input falling at its published setup") + "".join(
        setup_run(number, lost, settled) for number, lost, settled in runs)


CASES = {
    "sequence_held.txt": sequence(),
    "sequence_above.txt": sequence({7: ((None, 100.1e-9), (-0.13, -0.19))}),
    "sequence_below.txt": sequence({7: ((None, 99.9e-9), (-0.13, -0.19))}),
    "sequence_two_lost.txt": sequence({1: ((None, 150e-9), (-0.13, -0.19)), 9: ((None, 120e-9), (-0.13, -0.19))}),
    "sequence_two_lost_reversed.txt": sequence({1: ((None, 120e-9), (-0.13, -0.19)),
                                                9: ((None, 150e-9), (-0.13, -0.19))}),
    "sequence_first_evaluate.txt": sequence({3: ((1124e-9, None), (-0.13, -0.19))}),
    "sequence_lost_in_next.txt": sequence({4: ((2002.6e-9, 37.5e-9), (-0.13, -0.19))}),
    "sequence_not_low.txt": sequence({2: ((None, None), (-0.13, 0.2))}),
    "sequence_before_rise.txt": sequence({5: ((None, -1e-9), (-0.13, -0.19))}),
    "sequence_copy_missing.txt": sequence(order=range(11)),
    "sequence_out_of_order.txt": sequence(order=[0, 1, 2, 3, 4, 5, 7, 6, 8, 9, 10, 11]),
    "sequence_high_swapped.txt": sequence(highs=(200e-9,) + HIGHS[1:6] + (2e-6,) + HIGHS[7:]),
    "setup_held.txt": setup([(0, None, 0.01), (1, None, -0.02), (2, None, 0.03)]),
    "setup_above.txt": setup([(0, None, 0.01), (1, 100.1e-9, -0.02), (2, None, 0.03)]),
    "setup_below.txt": setup([(0, None, 0.01), (1, 99.9e-9, -0.02), (2, None, 0.03)]),
    "setup_two_lost.txt": setup([(0, 150e-9, 0.01), (1, None, -0.02), (2, 120e-9, 0.03)]),
    "setup_two_lost_reversed.txt": setup([(0, 120e-9, 0.01), (1, None, -0.02), (2, 150e-9, 0.03)]),
    "setup_not_low.txt": setup([(0, None, 0.01), (1, None, 0.11), (2, None, 0.03)]),
    "setup_run_missing.txt": setup([(0, None, 0.01), (1, None, -0.02)]),
    "setup_run_renumbered.txt": setup([(0, None, 0.01), (2, None, -0.02), (1, None, 0.03)]),
}

if __name__ == "__main__":
    folder = Path(__file__).resolve().parent
    for name, text in CASES.items():
        (folder / name).write_text(text)
