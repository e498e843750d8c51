import importlib.util
from pathlib import Path

import pytest

from wuvote.characteriser.decks import CharacteriseError

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("probe_dfrq_bench", ROOT / "tests" / "cases" / "benches" / "probe_dfrq_bench.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)

SCHEMATIC = bench.SCHEMATIC.read_text()


def passing():
    """Values of a run that meets every rule, with each level and delay well inside its band."""
    values = {}
    for name, level, _, _ in bench.WINDOWS:
        values[f"q_{name}"] = 1.19 if level else 0.01
    for index in range(len(bench.EDGES)):
        values[f"clk_q_{index}"] = 160e-12
    for index in range(len(bench.RESETS)):
        values[f"reset_q_{index}"] = 230e-12
    for node, edge in bench.HOLD_ENDS:
        values[f"{node}_before_{edge}"] = 1.17
    return values


def planted(tmp_path, edits):
    text = SCHEMATIC
    for old, new in edits:
        assert old in text
        text = text.replace(old, new)
    path = tmp_path / "probe_dfrq.cdl"
    path.write_text(text)
    return path


# the circuit

def test_schematic_is_a_flip_flop_with_reset(tmp_path):
    values = bench.run(bench.SCHEMATIC, tmp_path)
    assert sorted(values) == sorted(bench.measure_names())
    assert bench.judge(values) == []


@pytest.mark.parametrize("edits, expected", [
    # master keeper on while the master is open, so m1 only holds charge while CLK is high
    ([("MN5 mn ckp", "MN5 mn ckn"), ("MP5 mp ckn", "MP5 mp ckp")], "m1_before_10"),
    ([("MN10 s1 ckn", "MN10 s1 ckp"), ("MP10 s1 ckp", "MP10 s1 ckn")], "s1_before_5"),
    # no pull-up on s1 under reset, so reset while CLK is low leaves Q high
    ([("MP12 sp RESET_B VDD VDD", "MP12 sp RESET_B sp VDD")], "reset_q_1"),
    # both transmission gates on the other phase, so D is taken at the falling CLK
    ([("MN3 m1 ckn", "MN3 m1 ckp"), ("MP3 m1 ckp", "MP3 m1 ckn"),
      ("MN8 s1 ckp", "MN8 s1 ckn"), ("MP8 s1 ckn", "MP8 s1 ckp")], "clk_q_0"),
])
def test_planted_mistake_fails(tmp_path, edits, expected):
    problems = bench.judge(bench.run(planted(tmp_path, edits), tmp_path / "run"))
    assert any(problem.startswith(f"{expected}:") for problem in problems), problems


# the rules

def test_passing_values_pass():
    assert bench.judge(passing()) == []


@pytest.mark.parametrize("key, value", [
    ("q_captured_one", 1.079),
    ("q_captured_zero", 0.121),
    ("clk_q_0", 501e-12),
    ("clk_q_1", 0.0),
    ("reset_q_1", 501e-12),
    ("m1_before_10", 1.079),
    ("s1_before_15", 0.121),
])
def test_value_just_past_its_limit_fails(key, value):
    values = passing()
    values[key] = value
    assert [problem.split(":")[0] for problem in bench.judge(values)] == [key]


@pytest.mark.parametrize("key, value", [
    ("q_captured_one", 1.081),
    ("q_captured_zero", 0.119),
    ("clk_q_0", 499e-12),
    ("m1_before_10", 1.081),
    ("s1_before_15", 0.119),
])
def test_value_just_inside_its_limit_passes(key, value):
    values = passing()
    values[key] = value
    assert bench.judge(values) == []


@pytest.mark.parametrize("key", ["q_released_low", "clk_q_5", "reset_q_0", "s1_before_65"])
def test_missing_measure_fails(key):
    values = passing()
    del values[key]
    assert [problem.split(":")[0] for problem in bench.judge(values)] == [key]


@pytest.mark.parametrize("first, second", [(150e-12, 180e-12), (180e-12, 150e-12)])
def test_slowest_edge_is_taken_in_either_order(first, second):
    values = passing()
    values["clk_q_0"], values["clk_q_2"] = first, second
    values["clk_q_1"], values["clk_q_5"] = second / 2, first / 2
    slowest = bench.slowest(values)
    assert slowest["clk_q_rise"] == pytest.approx(180)
    assert slowest["clk_q_fall"] == pytest.approx(90)


# broken inputs

def test_garbled_measure_fails():
    with pytest.raises(CharacteriseError, match="not a number"):
        bench.read_measures("clk_q_0             =  1.7e-1o\n", "output")


def test_failed_measure_is_left_out_and_judged():
    values = bench.read_measures("Error: measure  clk_q_0  trig(TARG) : out of interval\n"
                                 "q_captured_one      =  1.193780e+00\n", "output")
    assert values == {"q_captured_one": 1.19378}
    assert "clk_q_0: Q does not cross VDD/2 after 5 ns" in bench.judge(values)


def test_schematic_without_storage_node_fails(tmp_path):
    path = tmp_path / "probe_dfrq.cdl"
    path.write_text(SCHEMATIC.replace(" s1 ", " s9 "))
    with pytest.raises(bench.BenchError, match="no node s1"):
        bench.run(path, tmp_path / "run")


def test_schematic_without_ends_fails(tmp_path):
    path = tmp_path / "probe_dfrq.cdl"
    path.write_text(SCHEMATIC.replace(".ENDS", ""))
    with pytest.raises(bench.BenchError, match="no .ENDS"):
        bench.run(path, tmp_path / "run")


def test_missing_schematic_fails(tmp_path):
    with pytest.raises(bench.BenchError, match="cannot read"):
        bench.run(tmp_path / "none.cdl", tmp_path / "run")


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(CharacteriseError, match="ngspice is not on PATH"):
        bench.run(bench.SCHEMATIC, tmp_path / "run")


def test_wrong_kit_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(CharacteriseError, match="missing"):
        bench.run(bench.SCHEMATIC, tmp_path / "run")
