import importlib.util
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "benches"
FIXTURES = ROOT / "tests" / "fixtures" / "benches"
SCRIPT = ROOT / "benches" / "npreduce.py"
RIGHT = {"npcases": "cases_right.txt", "npcascade": "cascade_right.txt", "npperiod": "period_below.txt",
         "npretention": "retention_held.txt"}

_spec = importlib.util.spec_from_file_location("npreduce", SCRIPT)
npreduce = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(npreduce)


def figures(output):
    """{name: [values]} of the lines 'name = number', as signoff reads them."""
    found = {}
    for line in output.splitlines():
        if match := re.fullmatch(r"(\w+) = (\S+)", line):
            found.setdefault(match[1], []).append(float(match[2]))
    return found


def reduce(kind, text):
    return figures(npreduce.REDUCTIONS[kind](text))


def case(name):
    return (CASES / name).read_text()


def without(text, name):
    """The text less the first line that prints name."""
    return re.sub(rf"(?m)^{name}\s*=.*\n", "", text, count=1)


def reordered(text):
    """The npperiod output with its bisection steps in reverse order; the relaxed run stays first."""
    blocks = re.findall(r"(?ms)^npbench begin$.*?^npbench end$\n", text)
    return blocks[0] + "".join(reversed(blocks[1:]))


def deck(name):
    return (ROOT / "benches" / name).read_text()


def loop_count(text):
    """The bound of the deck's one cycle loop."""
    bounds = re.findall(r"(?m)^\s*while cycle < (\d+)$", text)
    assert len(bounds) == 1
    return int(bounds[0])


def seconds(token):
    scale = {"p": 1e-12, "n": 1e-9}.get(token[-1])
    return float(token[:-1]) * scale if scale else float(token)


def piecewise(points, time):
    for (start, low), (end, high) in zip(points, points[1:]):
        if start <= time <= end:
            return low + (high - low) * (time - start) / (end - start)
    return points[-1][1]


def applied_codes(text, cycles):
    """The code npcases.sp drives at the end of each cycle's evaluate, from its clock and input sources."""
    delay, rise, fall, width, period = map(seconds, re.search(
        r"(?m)^vclk clk 0 pulse\(0 \{vdd\} (\S+) (\S+) (\S+) (\S+) (\S+)\)$", text).groups())
    codes = [0] * cycles
    for pin, weight in zip("abc", (4, 2, 1)):
        source = re.search(rf"(?ms)^v{pin} {pin} 0 pwl\((.*?)^\+ \)$", text)[1]
        tokens = re.sub(r"\$.*", "", source).replace("+", " ").split()
        points = [(seconds(time), 1.0 if value == "{vdd}" else float(value))
                  for time, value in zip(tokens[::2], tokens[1::2])]
        for cycle in range(cycles):
            # the falling clock passes 90% at the end of evaluate
            level = piecewise(points, delay + rise + width + 0.1 * fall + cycle * period)
            assert level in (0.0, 1.0)
            codes[cycle] += weight * int(level)
    return tuple(codes)


# npcases

def test_cases_at_the_limit_have_no_wrong_level():
    result = reduce("npcases", case("cases_right.txt"))
    assert result["wrong"] == [0]
    assert result["cycles"] == [18]
    assert result["y_high_min"] == [1.081]


def test_cases_one_level_past_the_limit_is_one_wrong():
    result = reduce("npcases", case("cases_wrong.txt"))
    assert result["wrong"] == [1]
    assert result["y_high_min"] == [1.079]


def test_cases_of_a_run_of_the_deck():
    # run.log of signoff sim signoff/wuvote.toml npcases --corner typ_1p20V_25C on the extracted netlist
    text = (FIXTURES / "npcases_typ_1p20V_25C.txt").read_text()
    assert text.count("\ncycle = ") == len(npreduce.CASE_CODES)
    result = reduce("npcases", text)
    assert result["wrong"] == [0]
    assert result["cycles"] == [18]
    assert result["y_high_min"] == [1.19422]
    assert result["y_low_max"] == [-0.159527]


# the two files of each bench hold the same unequal levels in opposite orders
@pytest.mark.parametrize("kind, name", [
    ("npcases", "cases_levels.txt"), ("npcases", "cases_levels_swapped.txt"),
    ("npcascade", "cascade_levels.txt"), ("npcascade", "cascade_levels_swapped.txt"),
])
@pytest.mark.parametrize("figure, worst", [("y_high_min", 1.1), ("y_low_max", 0.05), ("y_pre_max", 0.09)])
def test_worst_level_in_either_order(kind, name, figure, worst):
    result = reduce(kind, case(name))
    assert result["wrong"] == [0]
    assert result[figure] == [worst]


def test_cases_count_the_cycles_of_their_deck():
    assert loop_count(deck("npcases.sp")) == len(npreduce.CASE_CODES)


def test_cases_codes_are_those_of_their_deck():
    assert applied_codes(deck("npcases.sp"), len(npreduce.CASE_CODES)) == npreduce.CASE_CODES


@pytest.mark.parametrize("name, message", [
    ("cases_cycle_missing.txt", "17 cycles where the bench prints 18"),
    ("cases_cycle_extra.txt", "19 cycles where the bench prints 18"),
    ("cases_other_code.txt", "cycle 2 evaluates 010 where the deck applies 100"),
])
def test_cases_need_the_cycles_of_their_deck(name, message):
    with pytest.raises(npreduce.ReduceError, match=message):
        npreduce.cases(case(name))


def test_cases_input_left_low_fails():
    text = case("cases_right.txt").replace("in_a                =  1.200000e+00\nin_b                =  1.200000e+00\n"
                                           "in_c                =  1.200000e+00",
                                           "in_a                =  1.200000e+00\nin_b                =  1.200000e+00\n"
                                           "in_c                =  0.000000e+00", 1)
    with pytest.raises(npreduce.ReduceError, match="cycle 1 evaluates 110 where the deck applies 111"):
        npreduce.cases(text)


def test_an_input_between_levels_fails():
    text = case("cases_right.txt").replace("in_a                =  1.200000e+00", "in_a                =  6.000000e-01", 1)
    with pytest.raises(npreduce.ReduceError, match="input A is 0.6 V, at no level"):
        npreduce.cases(text)


# npcascade

def test_cascade_over_the_walk_has_no_wrong_level():
    result = reduce("npcascade", case("cascade_right.txt"))
    assert result["wrong"] == [0]
    assert result["cycles"] == [25]


def test_cascade_one_stage_past_the_limit_is_one_wrong():
    result = reduce("npcascade", case("cascade_wrong.txt"))
    assert result["wrong"] == [1]
    assert result["y_high_min"] == [1.079]


@pytest.mark.parametrize("name", ["cascade_right.txt", "cascade_swapped.txt"])
def test_cascade_takes_the_least_high_of_any_stage(name):
    assert reduce("npcascade", case(name))["y_high_min"] == [1.1]


def test_cascade_walk_missing_a_change_fails():
    with pytest.raises(npreduce.ReduceError, match="never goes from 001 to 000"):
        npreduce.cascade(case("cascade_short_walk.txt"))


def test_cascade_counts_the_cycles_of_its_deck():
    text = deck("npcascade.sp")
    assert loop_count(text) == npreduce.CASCADE_CYCLES

    # one input changes before each cycle after the first
    changes = sorted(int(cycle) for cycle in re.findall(r"\{(\d+)\*per\+per/4\}", text))
    assert changes == list(range(1, npreduce.CASCADE_CYCLES))


@pytest.mark.parametrize("name, message", [
    ("cascade_cycle_missing.txt", "24 cycles where the bench prints 25"),
    ("cascade_cycle_extra.txt", "26 cycles where the bench prints 25"),
])
def test_cascade_needs_the_cycles_of_its_deck(name, message):
    with pytest.raises(npreduce.ReduceError, match=message):
        npreduce.cascade(case(name))


def test_cascade_of_a_run_of_the_deck():
    # run.log of signoff sim signoff/wuvote.toml npcascade --corner typ_1p20V_25C on the extracted netlist
    text = (FIXTURES / "npcascade_typ_1p20V_25C.txt").read_text()
    assert text.count("\ncycle = ") == npreduce.CASCADE_CYCLES
    result = reduce("npcascade", text)
    assert result["wrong"] == [0]
    assert result["cycles"] == [25]
    assert result["y_high_min"] == [1.19115]
    assert result["y_low_max"] == [-0.115701]


def test_cascade_judges_each_stage_by_the_primary_inputs():
    # stage 1 evaluates 110 as 0 while the later stages hold the levels that 110 calls for
    text = case("cascade_right.txt").replace("y1_eval             =  1.190000e+00", "y1_eval             =  -2.000000e-01", 1)
    assert reduce("npcascade", text)["wrong"] == [1]


@pytest.mark.parametrize("kind", ["npcases", "npcascade"])
def test_run_of_the_deck_less_its_last_cycle_fails(kind):
    text = (FIXTURES / f"{kind}_typ_1p20V_25C.txt").read_text()
    short = re.sub(r"(?ms)^cycle = \d+\n(?:(?!^cycle = ).)*?(?=^npbench end$)", "", text)
    with pytest.raises(npreduce.ReduceError, match="cycles where the bench prints"):
        npreduce.REDUCTIONS[kind](short)


# npperiod

def test_period_just_below_the_limit():
    result = reduce("npperiod", case("period_below.txt"))
    assert result["min_period_ps"] == [999.992]
    assert result["min_period_ps"][0] < 1000


def test_period_just_above_the_limit():
    result = reduce("npperiod", case("period_above.txt"))
    assert result["min_period_ps"] == [1000.01]
    assert result["min_period_ps"][0] > 1000


@pytest.mark.parametrize("name, least", [("period_below.txt", 999.992), ("period_above.txt", 1000.01)])
def test_period_takes_the_least_passing_step_in_either_order(name, least):
    assert reduce("npperiod", reordered(case(name)))["min_period_ps"] == [least]


@pytest.mark.parametrize("name", ["period_below.txt", "period_above.txt"])
def test_period_takes_the_slowest_edge_in_either_order(name):
    result = reduce("npperiod", case(name))
    assert result["evaluate_delay_ps"] == [106]
    assert result["precharge_delay_ps"] == [53]
    assert result["precharge_x_ps"] == [pytest.approx(68.9)]
    assert result["relaxed_period_ps"] == [4000]


def test_period_verdict_that_disagrees_with_the_levels_fails():
    with pytest.raises(npreduce.ReduceError, match="run 5 at 953.125 ps: the deck's verdict 1 disagrees"):
        npreduce.period(case("period_disagree.txt"))


def test_period_with_no_passing_run_fails():
    with pytest.raises(npreduce.ReduceError, match="no period evaluated every code right"):
        npreduce.period(case("period_none.txt"))


def test_period_with_a_step_short_fails():
    with pytest.raises(npreduce.ReduceError, match="20 runs where the bench makes a relaxed one and 20 steps"):
        npreduce.period(case("period_short.txt"))


def test_period_counts_the_cycles_of_its_deck():
    assert loop_count(deck("npperiod.sp")) == npreduce.PERIOD_CYCLES


def test_period_run_with_a_cycle_missing_fails():
    with pytest.raises(npreduce.ReduceError, match="run 20 at 999.992 ps: 10 cycles where the bench prints 11"):
        npreduce.period(case("period_cycle_missing.txt"))


def test_period_run_with_a_code_missing_fails():
    with pytest.raises(npreduce.ReduceError, match="run 20 at 999.992 ps: no cycle evaluates code 100"):
        npreduce.period(case("period_code_missing.txt"))


def test_period_needs_an_edge_at_every_rising_y():
    text = re.sub(r"(?ms)^edge = 5\n.*?(?=^cycle = 6$)", "", case("period_below.txt"), count=1)
    with pytest.raises(npreduce.ReduceError, match="run 0 at 4000 ps: edges measured at cycles 1 3 7 9 where Y rises "
                                                   "in cycles 1 3 5 7 9"):
        npreduce.period(text)


def test_period_edges_only_in_the_relaxed_run():
    text = case("period_below.txt")
    blocks = re.findall(r"(?ms)^npbench begin$.*?^npbench end$\n", text)
    edge = re.search(r"(?ms)^edge = 1\n.*?(?=^cycle = 2$)", blocks[0])[0]
    copied = blocks[0] + blocks[1].replace("cycle = 2\n", edge + "cycle = 2\n") + "".join(blocks[2:])
    with pytest.raises(npreduce.ReduceError, match="edges belong to the relaxed run"):
        npreduce.period(copied)


def test_period_of_a_run_of_the_deck():
    # run.log of signoff sim signoff/wuvote.toml npperiod --corner typ_1p20V_25C on the extracted netlist
    text = (FIXTURES / "npperiod_typ_1p20V_25C.txt").read_text()
    assert text.count("\ncycle = ") == (npreduce.STEPS + 1) * npreduce.PERIOD_CYCLES
    result = reduce("npperiod", text)
    assert result["min_period_ps"] == [303.235]
    assert result["evaluate_delay_ps"] == [106.154]


# npretention

def test_retention_prints_one_hold_per_level():
    result = reduce("npretention", case("retention_held.txt"))
    assert result["hold_ns"] == [5000, 3600]
    assert result["hold_high_ns"] == [5000]
    assert result["hold_low_ns"] == [3600]


def test_retention_held_to_the_window_is_called_a_lower_bound():
    output = npreduce.retention(case("retention_held.txt"))
    assert "level 1: least hold 5000 ns at code 011, held to the end of the window, so this is a lower bound" in output
    assert "level 0: least hold 3600 ns at code 001\n" in output


@pytest.mark.parametrize("name", ["retention_held.txt", "retention_reversed.txt"])
def test_retention_takes_the_least_code_of_a_level_in_either_order(name):
    assert reduce("npretention", case(name))["hold_ns"] == [5000, 3600]


@pytest.mark.parametrize("name", ["retention_high_lost.txt", "retention_high_lost_reversed.txt"])
def test_retention_keeps_the_levels_apart_in_either_order(name):
    result = reduce("npretention", case(name))
    assert result["hold_ns"] == [150, 3600]
    assert result["hold_high_ns"] == [150]


@pytest.mark.parametrize("name, level, hold", [
    ("retention_low_above.txt", "hold_low_ns", 100.1),
    ("retention_low_below.txt", "hold_low_ns", 99.9),
    ("retention_high_above.txt", "hold_high_ns", 100.1),
    ("retention_high_below.txt", "hold_high_ns", 99.9),
])
def test_retention_just_past_the_limit(name, level, hold):
    result = reduce("npretention", case(name))
    assert result[level] == [pytest.approx(hold, abs=1e-6)]
    assert pytest.approx(hold, abs=1e-6) in result["hold_ns"]


def test_retention_level_never_reached_holds_for_no_time():
    result = reduce("npretention", case("retention_not_evaluated.txt"))
    assert result["hold_high_ns"] == [0]


@pytest.mark.parametrize("name, message", [
    ("retention_code_missing.txt", "no code 001 was printed"),
    ("retention_two_codes.txt", "no code 001 was printed"),
    ("retention_code_twice.txt", "code 010 is printed more than once"),
])
def test_retention_needs_every_code_once(name, message):
    with pytest.raises(npreduce.ReduceError, match=message):
        npreduce.retention(case(name))


def test_retention_of_a_run_of_the_deck():
    # run.log of signoff sim signoff/wuvote.toml npretention --corner slow_1p08V_125C on the extracted netlist
    output = npreduce.retention((FIXTURES / "npretention_slow_1p08V_125C.txt").read_text())
    assert figures(output)["hold_ns"] == [5000, 4050.31]
    assert "level 0: least hold 4050.31 ns at code 010\n" in output


def test_retention_crossing_without_its_measure_fails():
    with pytest.raises(npreduce.ReduceError, match="code 011: Y crossed VDD/2 but no crossing was measured"):
        npreduce.retention(case("retention_contradiction.txt"))


def test_retention_only_excuses_the_crossing_measure():
    text = case("retention_held.txt").replace("y_end               =  1.079000e+00\n",
                                              "Error: measure  y_end  find(AT) : out of interval\n", 1)
    with pytest.raises(npreduce.ReduceError, match="the measure y_end failed"):
        npreduce.retention(text)


# outputs that every reduction refuses

@pytest.mark.parametrize("kind", sorted(npreduce.REDUCTIONS))
@pytest.mark.parametrize("name, message", [
    ("empty.txt", "no block of figures"),
    ("no_block.txt", "no block of figures"),
    ("truncated.txt", "the last block has no end"),
    ("garbled_number.txt", "unparsed: y_eval              =  1.08.1000e"),
    ("nan_value.txt", "unparsed: y_pre               =  nan"),
    ("unparsed_line.txt", "unparsed: Warning: vector y is not available"),
    ("failed_measure.txt", r"the measure y_eval failed \(out of interval\)"),
])
def test_broken_output_fails(kind, name, message):
    with pytest.raises(npreduce.ReduceError, match=message):
        npreduce.REDUCTIONS[kind](case(name))


@pytest.mark.parametrize("kind, name", [
    ("npcases", "y_pre"), ("npcases", "supply"),
    ("npcascade", "y3_eval"), ("npcascade", "in_b"),
    ("npperiod", "evaluate_delay"), ("npperiod", "precharge_end"),
    ("npretention", "y_end"), ("npretention", "window_ns"), ("npretention", "clock_rise"),
])
def test_missing_measure_fails(kind, name):
    with pytest.raises(npreduce.ReduceError, match=f"missing {name}"):
        npreduce.REDUCTIONS[kind](without(case(RIGHT[kind]), name))


def test_missing_verdict_fails():
    with pytest.raises(npreduce.ReduceError, match="0 verdicts"):
        npreduce.period(without(case("period_below.txt"), "verdict"))


def test_figure_printed_twice_fails():
    text = case("cases_right.txt").replace("y_pre               =  1.190000e-01\n",
                                           "y_pre               =  1.190000e-01\ny_pre               =  1.190000e-01\n", 1)
    with pytest.raises(npreduce.ReduceError, match="cycle 0: y_pre is printed twice"):
        npreduce.cases(text)


# as signoff runs it

def run_post(kind, folder, text=None):
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    if folder is not None:
        environment["SIGNOFF_DIR"] = str(folder)
        if text is not None:
            (folder / "run.log").write_text(text)
    return subprocess.run([sys.executable, str(SCRIPT), kind], env=environment, cwd=ROOT,
                          capture_output=True, text=True)


@pytest.mark.parametrize("kind", sorted(npreduce.REDUCTIONS))
def test_post_prints_figures(kind, tmp_path):
    done = run_post(kind, tmp_path, case(RIGHT[kind]))
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout)


@pytest.mark.parametrize("kind", sorted(npreduce.REDUCTIONS))
def test_post_fails_on_empty_output(kind, tmp_path):
    done = run_post(kind, tmp_path, "")
    assert done.returncode == 1
    assert "no block of figures" in done.stderr
    assert not figures(done.stdout)


def test_post_fails_without_its_log(tmp_path):
    done = run_post("npcases", tmp_path)
    assert done.returncode == 1
    assert "run.log" in done.stderr


def test_post_fails_without_its_folder():
    done = run_post("npcases", None)
    assert done.returncode == 1
    assert "SIGNOFF_DIR is not set" in done.stderr


def test_post_refuses_an_unknown_bench(tmp_path):
    assert run_post("npother", tmp_path, case("cases_right.txt")).returncode == 2


# npsequence and the setup deck of npretention.py

def sequence(name):
    return figures(npreduce.sequences(case(name)))


def setup(name, runs=3):
    labels = [f"run {number}" for number in range(runs)]
    return figures(npreduce.setups(case(name), labels, 200))


def test_sequence_held_everywhere_is_the_short_clock_and_a_lower_bound():
    output = npreduce.sequences(case("sequence_held.txt"))
    assert figures(output)["hold_ns"] == [pytest.approx(200)]
    assert "lower bound" in output


@pytest.mark.parametrize("name, hold", [("sequence_above.txt", 100.1), ("sequence_below.txt", 99.9)])
def test_sequence_just_past_the_limit(name, hold):
    assert sequence(name)["hold_ns"] == [pytest.approx(hold)]


@pytest.mark.parametrize("name", ["sequence_two_lost.txt", "sequence_two_lost_reversed.txt"])
def test_sequence_takes_the_least_hold_in_either_order(name):
    assert sequence(name)["hold_ns"] == [pytest.approx(120)]


def test_sequence_judges_the_first_evaluate_too():
    assert sequence("sequence_first_evaluate.txt")["hold_ns"] == [pytest.approx(200)]
    output = npreduce.sequences(case("sequence_first_evaluate.txt").replace("lost1               =  1.126610e-06",
                                                                            "lost1               =  5.2610e-08"))
    assert figures(output)["hold_ns"] == [pytest.approx(50)]
    assert "copy 3 (C alone, then A rising, 2000 ns high), evaluate 1" in output


def test_sequence_crossing_in_the_next_evaluate_belongs_to_it():
    output = npreduce.sequences(case("sequence_lost_in_next.txt"))
    assert figures(output)["hold_ns"] == [pytest.approx(37.5)]
    assert "copy 4 (A alone, then B rising, 2000 ns high), evaluate 2" in output


def test_sequence_y_not_low_as_the_evaluate_begins_holds_for_no_time():
    output = npreduce.sequences(case("sequence_not_low.txt"))
    assert figures(output)["hold_ns"] == [0]
    assert "Y is 0.200 V as the evaluate begins" in output


@pytest.mark.parametrize("name, message", [
    ("sequence_before_rise.txt", "before the evaluate"),
    ("sequence_copy_missing.txt", "11 copies where npsequence has 12"),
    ("sequence_out_of_order.txt", "not 0, 1, 2"),
    ("sequence_high_swapped.txt", "where the deck holds CLK high 2000 ns"),
    ("empty.txt", "no block"),
    ("truncated.txt", None),
])
def test_sequence_bad_output_fails(name, message):
    with pytest.raises(npreduce.ReduceError, match=message):
        npreduce.sequences(case(name))


def test_sequence_garbled_number_fails():
    with pytest.raises(npreduce.ReduceError, match="unparsed"):
        npreduce.sequences(case("sequence_held.txt").replace("rise2               =  2.005110e-06",
                                                             "rise2               =  2.0051l0e-06", 1))


def test_sequence_missing_figure_fails():
    with pytest.raises(npreduce.ReduceError, match="missing fall2"):
        npreduce.sequences(without(case("sequence_held.txt"), "fall2"))


def test_setup_held_everywhere_is_the_window():
    assert setup("setup_held.txt")["hold_ns"] == [pytest.approx(200)]


@pytest.mark.parametrize("name, hold", [("setup_above.txt", 100.1), ("setup_below.txt", 99.9)])
def test_setup_just_past_the_limit(name, hold):
    assert setup(name)["hold_ns"] == [pytest.approx(hold)]


@pytest.mark.parametrize("name", ["setup_two_lost.txt", "setup_two_lost_reversed.txt"])
def test_setup_takes_the_least_hold_in_either_order(name):
    assert setup(name)["hold_ns"] == [pytest.approx(120)]


def test_setup_disturbed_at_the_search_reading_holds_for_no_time():
    output = npreduce.setups(case("setup_not_low.txt"), ["run 0", "run 1", "run 2"], 200)
    assert figures(output)["hold_ns"] == [0]
    assert "run 1: Y is 0.110 V" in output


@pytest.mark.parametrize("name, runs, message", [
    ("setup_run_missing.txt", 3, "2 runs where the setup deck makes 3"),
    ("setup_held.txt", 4, "3 runs where the setup deck makes 4"),
    ("setup_run_renumbered.txt", 3, "not copy 1"),
    ("empty.txt", 3, "no block"),
])
def test_setup_bad_output_fails(name, runs, message):
    with pytest.raises(npreduce.ReduceError, match=message):
        setup(name, runs)


def test_setup_missing_figure_fails():
    with pytest.raises(npreduce.ReduceError, match="missing y_settled"):
        setup_text = without(case("setup_held.txt"), "y_settled")
        npreduce.setups(setup_text, ["run 0", "run 1", "run 2"], 200)
