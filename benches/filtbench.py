"""Filter benches, run by signoff once per corner: both decks of a filter, bisected, and their gap."""

import math
import os
import subprocess
import sys
from pathlib import Path

from npreduce import ReduceError, blocks

BENCHES = Path(__file__).resolve().parent
# signoff starts the command in the project's root, whose package names the kit's OSDI models
sys.path.insert(0, str(BENCHES.parent))
from wuvote.characteriser.decks import CharacteriseError, spiceinit  # noqa: E402

STEPS = 14
BEGIN, END = "filtbench begin", "filtbench end"
SENSES = ("high", "low")
STEP_FIGURES = {"supply", "high_peak", "low_trough", "step", "high_ps", "low_ps"}
# the bracket's midpoint is printed to ngspice's default 6 digits
MIDPOINT_PS = 0.05
RUN_LIMIT_S = 900

# loads on Y: the least and greatest of the Liberty's tables and max_capacitance, and the 5 fF of the studies
LOADS_FF = (1, 5, 100)
STUDY_LOAD_FF = 5

# the cell's deck and the hand-built reference deck of each bench
DECKS = {
    "filtw1": ("filtw1.sp", "chain_w1.sp"),
    "filtw2": ("filtw2.sp", "chain_w2.sp"),
}


class BenchError(Exception):
    pass


def compose(deck, includes, cell=None, load_ff=STUDY_LOAD_FF):
    """The deck with the given files included after its title line and the load on Y set, its bare
    includes taken from benches/, and its filter renamed to cell where another subcircuit stands in for it."""
    try:
        title, body = (BENCHES / deck).read_text().split("\n", 1)
    except (OSError, ValueError) as error:
        raise BenchError(f"cannot read benches/{deck}: {error}")
    lines = [title] + [f".include '{Path(path).resolve()}'" for path in includes] + [f".param cload={load_ff:g}f"]
    for line in body.splitlines():
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include" and "/" not in words[1]:
            line = f".include '{BENCHES / words[1]}'"
        elif cell and words and words[0].lower() in ("xhigh", "xlow"):
            line = " ".join(words[:-1] + [cell])
        lines.append(line)
    return "\n".join(lines) + "\n"


def simulate(text, folder):
    folder.mkdir(parents=True, exist_ok=True)
    try:
        (folder / ".spiceinit").write_text(spiceinit())
    except CharacteriseError as error:
        raise BenchError(str(error)) from None
    (folder / "deck.sp").write_text(text)
    log = folder / "ngspice.out"
    log.unlink(missing_ok=True)
    # -o keeps a failed measure's error line next to its card, where a pipe would reorder the two streams
    try:
        result = subprocess.run(["ngspice", "-b", "-o", log.name, "deck.sp"], cwd=folder, capture_output=True,
                                text=True, timeout=RUN_LIMIT_S, env={**os.environ, "OMP_NUM_THREADS": "1"})
    except FileNotFoundError:
        raise BenchError("ngspice is not on PATH")
    except subprocess.TimeoutExpired:
        raise BenchError(f"{folder}: ngspice ran past {RUN_LIMIT_S} s")
    try:
        output = log.read_text(errors="replace") + result.stdout + result.stderr
    except OSError as error:
        raise BenchError(f"{folder}: ngspice wrote no log ({error})")
    if result.returncode != 0:
        raise BenchError(f"{folder}: ngspice exited {result.returncode}")
    return output


def step_figures(records, number):
    figures = {}
    for name, value in records:
        if name not in STEP_FIGURES:
            raise ReduceError(f"step {number}: unexpected figure {name}")
        if name in figures:
            raise ReduceError(f"step {number}: {name} is printed twice")
        if not math.isfinite(value):
            raise ReduceError(f"step {number}: {name} is {value}")
        figures[name] = value
    if missing := sorted(STEP_FIGURES - set(figures)):
        raise ReduceError(f"step {number}: missing {', '.join(missing)}")
    if figures["step"] != number:
        raise ReduceError(f"step {number} is printed as step {figures['step']:g}")
    return figures


def reached(figures, sense):
    half = figures["supply"] / 2
    return figures["high_peak"] > half if sense == "high" else figures["low_trough"] < half


def widths(text):
    """The longest rejected pulse of each sense, in ps, from the output of one deck."""
    steps = [step_figures(records, number) for number, records in enumerate(blocks(text, begin=BEGIN, end=END))]
    if len(steps) != STEPS:
        raise ReduceError(f"{len(steps)} steps where the bench makes {STEPS}")
    found = {}
    for sense in SENSES:
        shortest, longest = steps[0][f"{sense}_ps"], steps[1][f"{sense}_ps"]
        if not 0 < shortest < longest:
            raise ReduceError(f"the {sense} bracket runs from {shortest:g} to {longest:g} ps")
        if reached(steps[0], sense):
            raise ReduceError(f"a {sense} pulse of {shortest:g} ps reaches Y, so the bisection never brackets")
        if not reached(steps[1], sense):
            raise ReduceError(f"a {sense} pulse of {longest:g} ps never reaches Y, so the bisection never brackets")
        rejected, passed = shortest, longest
        for number, figures in enumerate(steps[2:], 2):
            trial = figures[f"{sense}_ps"]
            if abs(trial - (rejected + passed) / 2) > MIDPOINT_PS:
                raise ReduceError(f"step {number} tried a {sense} pulse of {trial:g} ps, "
                                  f"off the midpoint of {rejected:g} and {passed:g} ps")
            if reached(figures, sense):
                passed = trial
            else:
                rejected = trial
        found[sense] = rejected
    return found


def gap_pct(width, reference):
    return 100 * abs(width - reference) / reference


def report(cell, chain, load_ff=STUDY_LOAD_FF):
    lines = [f"load_ff = {load_ff:g}"]
    lines += [f"width_ps = {cell[sense]:.4f}" for sense in SENSES]
    lines += [f"chain_width_ps = {chain[sense]:.4f}" for sense in SENSES]
    lines += [f"chain_gap_pct = {gap_pct(cell[sense], chain[sense]):.4f}" for sense in SENSES]
    return lines


def main(argv):
    if len(argv) != 2 or argv[1] not in DECKS:
        print(f"usage: filtbench.py {'|'.join(DECKS)}", file=sys.stderr)
        return 2
    try:
        header, netlist, folder = (Path(os.environ[name]) for name in
                                   ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))
    except KeyError as error:
        print(f"filtbench.py: {error.args[0]} is not set; signoff runs this bench", file=sys.stderr)
        return 2
    deck, reference = DECKS[argv[1]]
    lines = []
    try:
        for load in LOADS_FF:
            cell = widths(simulate(compose(deck, [header, netlist], load_ff=load), folder / f"cell_{load}ff"))
            chain = widths(simulate(compose(reference, [header], load_ff=load), folder / f"chain_{load}ff"))
            lines += report(cell, chain, load)
    except (BenchError, ReduceError) as error:
        print(f"filtbench.py {argv[1]}: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
