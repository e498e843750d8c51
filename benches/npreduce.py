"""Reductions of the np-dynamic voter benches, run by signoff after each deck on its run.log."""

import os
import re
import sys
from pathlib import Path

BEGIN, END = "npbench begin", "npbench end"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
RECORD = re.compile(rf"(\w+)\s*=\s*({NUMBER})(?:\s+(?:targ|trig|at|from|to)=\s*{NUMBER})*")
FAILED = re.compile(r"Error: measure\s+(\w+)\s+\S+\s*:\s*(.*)")
FAILED_CARD = re.compile(r"\.?meas\w*\s+tran\s+(\w+)\s.*failed!")

HIGH, LOW = 0.9, 0.1
STAGES = 4
STEPS = 20
PERIOD_CYCLES = 11
CASCADE_CYCLES = 25

# code of each npcases cycle, A the high bit
CASE_CODES = (0, 7, 4, 7, 2, 7, 1, 6, 3, 5, 6, 6, 3, 3, 5, 5, 7, 7)

CYCLE = ("evaluate_end", "precharge_end", "in_a", "in_b", "in_c", "y_eval", "y_pre")
STAGE_CYCLE = ("evaluate_end", "precharge_end", "in_a", "in_b", "in_c",
               *(f"y{stage}_eval" for stage in range(1, STAGES + 1)),
               *(f"y{stage}_pre" for stage in range(1, STAGES + 1)))
PERIOD_CYCLE = ("evaluate_start", *CYCLE)
EDGE = ("evaluate_delay", "precharge_delay", "precharge_x")
CODE = ("y_start", "lost", "y_end")


class ReduceError(Exception):
    pass


def blocks(text, may_fail=(), begin=BEGIN, end=END):
    """The records between each pair of markers, as (name, value) in order; a failed measure in may_fail is None."""
    found, records, failed = [], None, None
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if line == begin:
            if records is not None:
                raise ReduceError(f"line {number}: a block begins inside another")
            records = []
        elif line == end:
            if records is None:
                raise ReduceError(f"line {number}: a block ends that never began")
            found.append(records)
            records = None
        elif records is None or not line:
            continue
        elif match := RECORD.fullmatch(line):
            records.append((match[1].lower(), float(match[2])))
        elif match := FAILED.fullmatch(line):
            failed = match[1].lower()
            if failed not in may_fail:
                raise ReduceError(f"line {number}: the measure {failed} failed ({match[2].strip()})")
            records.append((failed, None))
        elif (match := FAILED_CARD.fullmatch(line)) and match[1].lower() == failed:
            failed = None
        else:
            raise ReduceError(f"line {number}: unparsed: {line[:80]}")
    if records is not None:
        raise ReduceError("the last block has no end, so the run stopped early")
    if not found:
        raise ReduceError("no block of figures: the output is empty or the run printed nothing")
    return found


def groups(records, kinds, header):
    """The header figures, and each group as (kind, value, figures); every name exactly once where it belongs."""
    head, found = {}, []
    for name, value in records:
        if name in kinds:
            found.append((name, value, {}))
            continue
        where, allowed = (found[-1][2], kinds[found[-1][0]]) if found else (head, header)
        label = f"{found[-1][0]} {found[-1][1]:g}" if found else "the header"
        if name not in allowed:
            raise ReduceError(f"{label}: unexpected figure {name}")
        if name in where:
            raise ReduceError(f"{label}: {name} is printed twice")
        where[name] = value
    for label, where, allowed in [("the header", head, header)] + [(f"{kind} {value:g}", figures, kinds[kind])
                                                                 for kind, value, figures in found]:
        if missing := [name for name in allowed if name not in where]:
            raise ReduceError(f"{label}: missing {', '.join(missing)}")
    return head, found


def bit(volts, supply, name):
    if volts <= LOW * supply:
        return 0
    if volts >= HIGH * supply:
        return 1
    raise ReduceError(f"{name} is {volts:g} V, at no level")


def majority(a, b, c):
    return int(a + b + c >= 2)


def right(volts, want, supply):
    return volts >= HIGH * supply if want else volts <= LOW * supply


def numbered(found, kind):
    """The groups of one kind, checked to count 0, 1, 2 ... in order."""
    chosen = [(value, figures) for name, value, figures in found if name == kind]
    if not chosen:
        raise ReduceError(f"no {kind} was printed")
    if [value for value, _ in chosen] != list(range(len(chosen))):
        raise ReduceError(f"the {kind} numbers are not 0, 1, 2 ... in order")
    return [figures for _, figures in chosen]


def counted(found, count, label=""):
    cycles = numbered(found, "cycle")
    if len(cycles) != count:
        raise ReduceError(f"{label}{len(cycles)} cycles where the bench prints {count}")
    return cycles


def every_code(codes, label=""):
    if missing := sorted(set(range(8)) - set(codes)):
        raise ReduceError(f"{label}no cycle evaluates code {missing[0]:03b}")


def inputs(figures, supply, label):
    return [bit(figures[f"in_{pin}"], supply, f"{label} input {pin.upper()}") for pin in "abc"]


def judge(cycles, supply, stages=1):
    """Wrong levels, with the codes seen and the worst levels: least high, greatest low, greatest after precharge."""
    wrong, notes, codes = 0, [], []
    worst = {"y_high_min": None, "y_low_max": None, "y_pre_max": None}
    for number, figures in enumerate(cycles):
        a, b, c = inputs(figures, supply, f"cycle {number}")
        codes.append(4 * a + 2 * b + c)
        want = majority(a, b, c)
        for stage in range(1, stages + 1):
            if stage > 1:
                want = majority(want, b, c)
            suffix = f"y{stage}" if stages > 1 else "y"
            evaluated, precharged = figures[f"{suffix}_eval"], figures[f"{suffix}_pre"]
            if not right(evaluated, want, supply):
                wrong += 1
                notes.append(f"wrong level in cycle {number} ({a}{b}{c}) at {suffix}: {evaluated:.3f} V after evaluate, not {want}")
            if not right(precharged, 0, supply):
                wrong += 1
                notes.append(f"wrong level in cycle {number} ({a}{b}{c}) at {suffix}: {precharged:.3f} V after precharge, not 0")
            name, pick = ("y_high_min", min) if want else ("y_low_max", max)
            worst[name] = evaluated if worst[name] is None else pick(worst[name], evaluated)
            worst["y_pre_max"] = precharged if worst["y_pre_max"] is None else max(worst["y_pre_max"], precharged)
    return wrong, notes, codes, worst


def report(figures, notes=()):
    lines = list(notes)
    for name, value in figures.items():
        if value is not None:
            lines.append(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return "\n".join(lines)


def one_block(text, may_fail=()):
    found = blocks(text, may_fail)
    if len(found) != 1:
        raise ReduceError(f"{len(found)} blocks where the bench prints one")
    return found[0]


def cases(text):
    head, found = groups(one_block(text), {"cycle": CYCLE}, ("supply",))
    wrong, notes, codes, worst = judge(counted(found, len(CASE_CODES)), head["supply"])
    for number, (code, applied) in enumerate(zip(codes, CASE_CODES)):
        if code != applied:
            raise ReduceError(f"cycle {number} evaluates {code:03b} where the deck applies {applied:03b}")
    return report({"cycles": len(codes), "wrong": wrong, **worst}, notes)


def cascade(text):
    head, found = groups(one_block(text), {"cycle": STAGE_CYCLE}, ("supply",))
    wrong, notes, codes, worst = judge(counted(found, CASCADE_CYCLES), head["supply"], STAGES)
    every_code(codes)
    changes = {(before, after) for before, after in zip(codes, codes[1:])}
    for code in range(8):
        for flip in (4, 2, 1):
            if (code, code ^ flip) not in changes:
                raise ReduceError(f"the walk never goes from {code:03b} to {code ^ flip:03b}")
    return report({"cycles": len(codes), "wrong": wrong, **worst}, notes)


def period(text):
    runs = blocks(text)
    if len(runs) != STEPS + 1:
        raise ReduceError(f"{len(runs)} runs where the bench makes a relaxed one and {STEPS} steps")
    passing, notes, edges = [], [], []
    for number, records in enumerate(runs):
        head, found = groups(records, {"cycle": PERIOD_CYCLE, "edge": EDGE, "verdict": ()}, ("period_ps", "supply"))
        label = f"run {number} at {head['period_ps']:g} ps"
        wrong, _, codes, _ = judge(counted(found, PERIOD_CYCLES, f"{label}: "), head["supply"])
        every_code(codes, f"{label}: ")
        verdicts = [value for kind, value, _ in found if kind == "verdict"]
        if len(verdicts) != 1:
            raise ReduceError(f"{label}: {len(verdicts)} verdicts")
        if bool(verdicts[0]) != (wrong == 0):
            raise ReduceError(f"{label}: the deck's verdict {verdicts[0]:g} disagrees with {wrong} wrong levels")
        if wrong == 0:
            passing.append(head["period_ps"])
        if number == 0:
            edges = [figures for kind, _, figures in found if kind == "edge"]
            measured = " ".join(f"{value:g}" for kind, value, _ in found if kind == "edge")
            rising = " ".join(str(cycle) for cycle, code in enumerate(codes) if bin(code).count("1") >= 2)
            if measured != rising:
                raise ReduceError(f"{label}: edges measured at cycles {measured or 'none'}"
                                  f" where Y rises in cycles {rising}")
            relaxed = head["period_ps"]
            if wrong:
                notes.append(f"the relaxed run at {relaxed:g} ps has {wrong} wrong levels")
        elif any(kind == "edge" for kind, _, _ in found):
            raise ReduceError(f"{label}: edges belong to the relaxed run")
    if not passing:
        raise ReduceError("no period evaluated every code right")
    delays = {f"{name}_ps": max(edge[name] for edge in edges) * 1e12 for name in EDGE}
    if min(delays.values()) <= 0:
        raise ReduceError("a delay of the relaxed run is not positive")
    return report({"min_period_ps": min(passing), "relaxed_period_ps": relaxed, "passing_steps": len(passing),
                   **delays}, notes)


def retention(text):
    head, found = groups(one_block(text, may_fail=("lost",)), {"code": CODE}, ("supply", "window_ns", "clock_rise"))
    supply, window, start = head["supply"], head["window_ns"], head["clock_rise"]
    least, notes = {}, []
    printed = [value for _, value, _ in found]
    for value in printed:
        if value not in range(8):
            raise ReduceError(f"code {value:g} is no code of three inputs")
        if printed.count(value) > 1:
            raise ReduceError(f"code {int(value):03b} is printed more than once")
    if missing := sorted(set(range(8)) - set(printed)):
        raise ReduceError(f"no code {missing[0]:03b} was printed")
    for _, value, figures in found:
        code = f"{int(value):03b}"
        level = majority(*map(int, code))
        if not right(figures["y_start"], level, supply):
            hold = 0.0
            notes.append(f"code {code}: Y is {figures['y_start']:.3f} V after evaluate, not {level}")
        elif figures["lost"] is None:
            if (figures["y_end"] > supply / 2) != bool(level):
                raise ReduceError(f"code {code}: Y crossed VDD/2 but no crossing was measured")
            hold = window
        else:
            hold = (figures["lost"] - start) * 1e9
            if not 0 < hold <= window * 1.001:
                raise ReduceError(f"code {code}: Y crosses VDD/2 at {hold:g} ns, outside the window")
        if level not in least or hold < least[level][0]:
            least[level] = (hold, code)
    if sorted(least) != [0, 1]:
        raise ReduceError("the run holds only one evaluated level")
    lines, figures = [], {}
    for level in (1, 0):
        hold, code = least[level]
        name = "high" if level else "low"
        figures[f"hold_{name}_ns"] = hold
        bound = ", held to the end of the window, so this is a lower bound" if hold >= window else ""
        lines.append(f"level {level}: least hold {hold:.6g} ns at code {code}{bound}")
    lines.append(report(figures))
    lines += [f"hold_ns = {least[level][0]:.6g}" for level in (1, 0)]
    return "\n".join(lines)


# copies of npsequence.sp in order: the input alone high in the first evaluate, the input rising alone in
# the second, and the clock's high time in ns
SEQUENCES = tuple((first, then, high) for high in (2000, 200)
                  for first, then in (("B", "C"), ("A", "C"), ("B", "A"), ("C", "A"), ("A", "B"), ("C", "B")))
SEQUENCE_COPY = ("rise1", "fall1", "rise2", "fall2", "y_start1", "lost1", "y_start2", "lost2")
SETUP_COPY = ("clock_rise", "y_settled", "lost", "y_end")
# a measured high time may differ from the deck's by the clock buffer's skew
HIGH_TOLERANCE = 0.01


def copies(found, count, label):
    chosen = numbered(found, "copy")
    if len(chosen) != count:
        raise ReduceError(f"{len(chosen)} copies where {label} has {count}")
    return chosen


def held(start, lost, rise, fall, supply, label, notes):
    """Time from the clock's rise until Y first crosses VDD/2 in one evaluate, the evaluate's length
    where it never does, and 0 where Y did not start low."""
    window = (fall - rise) * 1e9
    if start > LOW * supply:
        notes.append(f"{label}: Y is {start:.3f} V as the evaluate begins, not 0")
        return 0.0, window
    if lost is None or lost > fall:
        return window, window
    hold = (lost - rise) * 1e9
    if hold <= 0:
        raise ReduceError(f"{label}: Y crosses VDD/2 at {hold:g} ns, before the evaluate")
    return hold, window


def least_hold(holds, notes):
    hold, label, window = min(holds)
    bound = ", held to the end of the evaluate, so this is a lower bound" if hold >= window else ""
    notes.append(f"least hold {hold:.6g} ns, {label}{bound}")
    return report({"hold_ns": hold}, notes)


def sequences(text):
    head, found = groups(one_block(text, may_fail=("lost1", "lost2")), {"copy": SEQUENCE_COPY}, ("supply",))
    holds, notes = [], []
    for number, ((first, then, high), figures) in enumerate(zip(SEQUENCES, copies(found, len(SEQUENCES),
                                                                                    "npsequence"))):
        for evaluate in (1, 2):
            label = (f"copy {number} ({first} alone, then {then} rising, {high} ns high), evaluate {evaluate}")
            hold, window = held(figures[f"y_start{evaluate}"], figures[f"lost{evaluate}"], figures[f"rise{evaluate}"],
                                figures[f"fall{evaluate}"], head["supply"], label, notes)
            if abs(window - high) > HIGH_TOLERANCE * high:
                raise ReduceError(f"{label} lasts {window:g} ns where the deck holds CLK high {high} ns")
            holds.append((hold, label, window))
    return least_hold(holds, notes)


def setups(text, labels, window):
    """labels: one per run of the setup deck, in order, each run a block of one copy; window: its evaluate, ns."""
    runs = blocks(text, may_fail=("lost",))
    if len(runs) != len(labels):
        raise ReduceError(f"{len(runs)} runs where the setup deck makes {len(labels)}")
    holds, notes = [], []
    for number, (label, records) in enumerate(zip(labels, runs)):
        head, found = groups(records, {"copy": SETUP_COPY}, ("supply",))
        if [value for _, value, _ in found] != [number]:
            raise ReduceError(f"run {number} prints copies {[value for _, value, _ in found]}, not copy {number}")
        figures = found[0][2]
        rise = figures["clock_rise"]
        hold, _ = held(figures["y_settled"], figures["lost"], rise, rise + window * 1e-9, head["supply"], label, notes)
        holds.append((hold, label, window))
    return least_hold(holds, notes)


REDUCTIONS = {"npcases": cases, "npcascade": cascade, "npperiod": period, "npretention": retention}


def main(argv):
    if len(argv) != 2 or argv[1] not in REDUCTIONS:
        print(f"usage: npreduce.py {'|'.join(REDUCTIONS)}", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("npreduce: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    log = Path(folder) / "run.log"
    try:
        print(REDUCTIONS[argv[1]](log.read_text(errors="replace")))
    except (OSError, ReduceError) as error:
        print(f"npreduce {argv[1]}: {log}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
