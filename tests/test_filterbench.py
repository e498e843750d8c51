import importlib
import os
import re
import subprocess
import sys
import tomllib
from collections import Counter
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
CASES = ROOT / "tests" / "cases" / "benches"
FIXTURES = ROOT / "tests" / "fixtures" / "benches"
SCRIPT = BENCHES / "filtbench.py"

# filtbench imports npreduce from its own folder
sys.path.insert(0, str(BENCHES))
filtbench = importlib.import_module("filtbench")
ReduceError = filtbench.ReduceError


def case(name):
    return (CASES / name).read_text()


def widths(name):
    return filtbench.widths(case(name))


def figures(lines):
    """{name: [values]} of the lines 'name = number', as signoff reads them."""
    found = {}
    for line in lines:
        if match := re.fullmatch(r"(\w+) = (\S+)", line):
            found.setdefault(match[1], []).append(float(match[2]))
    return found


def without(text, name):
    """The text less the first line that prints name."""
    return re.sub(rf"(?m)^{name}\s*=.*\n", "", text, count=1)


# senses

@pytest.mark.parametrize("name, high, low", [
    ("filter_high_longer.txt", 241.162, 235.852),
    ("filter_low_longer.txt", 235.852, 241.162),
])
def test_each_sense_keeps_its_own_width(name, high, low):
    found = widths(name)
    assert found == {"high": high, "low": low}

    # both printed, neither the greater nor the lesser alone
    assert figures(filtbench.report(found, found))["width_ps"] == [high, low]


def test_width_of_a_run_of_the_deck():
    # cell/ngspice.out of signoff sim signoff/wuvote.toml filtw1 on the extracted netlist, typ_1p20V_25C
    text = (FIXTURES / "filtw1_cell_typ_1p20V_25C.txt").read_text()
    assert text.count("filtbench end") == filtbench.STEPS
    assert filtbench.widths(text) == {"high": 230.542, "low": 229.48}


# limits of the specification

@pytest.mark.parametrize("name, sense, width, limit", [
    ("filter_w1_past_max.txt", "high", 500.293, 500),
    ("filter_w2_past_max.txt", "low", 1200.18, 1200),
])
def test_width_just_over_a_max_is_printed_over_it(name, sense, width, limit):
    found = widths(name)
    assert found[sense] == width
    printed = figures(filtbench.report(found, found))["width_ps"]
    assert max(printed) == width
    assert max(printed) > limit


@pytest.mark.parametrize("name, sense, width, limit", [
    ("filter_w1_past_min.txt", "low", 199.744, 200),
    ("filter_w2_past_min.txt", "high", 499.414, 500),
])
def test_width_just_under_a_min_is_printed_under_it(name, sense, width, limit):
    found = widths(name)
    assert found[sense] == width
    printed = figures(filtbench.report(found, found))["width_ps"]
    assert min(printed) == width
    assert min(printed) < limit


def test_printed_width_keeps_every_digit_of_the_trial():
    lines = filtbench.report({"high": 500.293, "low": 199.744}, {"high": 480.0, "low": 230.0})
    assert lines[:3] == ["load_ff = 5", "width_ps = 500.2930", "width_ps = 199.7440"]


# bracket

@pytest.mark.parametrize("name, message", [
    ("filter_high_short_reaches.txt", "a high pulse of 50 ps reaches Y"),
    ("filter_low_short_reaches.txt", "a low pulse of 50 ps reaches Y"),
    ("filter_high_long_rejected.txt", "a high pulse of 1500 ps never reaches Y"),
    ("filter_low_long_rejected.txt", "a low pulse of 1500 ps never reaches Y"),
])
def test_bisection_that_never_brackets_fails(name, message):
    with pytest.raises(ReduceError, match=f"{message}, so the bisection never brackets"):
        widths(name)


def test_bracket_the_wrong_way_round_fails():
    text = case("filter_high_longer.txt").replace("low_ps = 50\n", "low_ps = 1600\n", 1)
    with pytest.raises(ReduceError, match="the low bracket runs from 1600 to 1500 ps"):
        filtbench.widths(text)


# the deck's own bisection

def test_trial_off_the_midpoint_fails():
    # 0.07 ps past the midpoint of 231.25 and 276.562 ps
    with pytest.raises(ReduceError, match="step 7 tried a high pulse of 253.976 ps, off the midpoint of 231.25 "
                                          "and 276.562 ps"):
        widths("filter_high_off_midpoint.txt")


@pytest.mark.parametrize("old, new", [
    ("high_peak           =  3.807031e-01", "high_peak           =  6.000000e-01"),
    ("low_trough          =  7.058984e-01", "low_trough          =  6.000000e-01"),
])
def test_y_at_exactly_half_the_supply_is_rejected(old, new):
    # as the deck's gt and lt
    text = case("filter_high_longer.txt")
    assert text.count(old) == 1
    assert filtbench.widths(text.replace(old, new)) == {"high": 241.162, "low": 235.852}


def test_bracket_moved_at_the_wrong_end_fails():
    # step 5 rejected 321.875 ps, and the deck moved the reached end down to it
    with pytest.raises(ReduceError, match="step 6 tried a low pulse of 367.188 ps, off the midpoint of 231.25 "
                                          "and 321.875 ps"):
        widths("filter_low_wrong_end.txt")


# missing or garbled output

@pytest.mark.parametrize("name, message", [
    ("filter_no_block.txt", "no block of figures"),
    ("filter_short.txt", "13 steps where the bench makes 14"),
    ("filter_extra.txt", "15 steps where the bench makes 14"),
    ("filter_stopped.txt", "the last block has no end, so the run stopped early"),
    ("filter_missing.txt", "step 9: missing low_trough"),
    ("filter_twice.txt", "step 4: high_ps is printed twice"),
    ("filter_unparsed.txt", "unparsed: Warning: vector yhigh is not available"),
    ("filter_unexpected.txt", "step 3: unexpected figure half"),
    ("filter_failed_measure.txt", r"the measure high_peak failed \(out of interval\)"),
    ("filter_nan.txt", "unparsed: high_peak           =  nan"),
    ("filter_infinite.txt", "step 10: low_trough is inf"),
    ("filter_step_numbered.txt", "step 8 is printed as step 9"),
])
def test_broken_output_fails(name, message):
    with pytest.raises(ReduceError, match=message):
        widths(name)


def test_empty_output_fails():
    with pytest.raises(ReduceError, match="no block of figures"):
        filtbench.widths("")


@pytest.mark.parametrize("name", sorted(filtbench.STEP_FIGURES))
def test_missing_figure_fails(name):
    with pytest.raises(ReduceError, match=f"step 0: missing {name}"):
        filtbench.widths(without(case("filter_high_longer.txt"), name))


# gap to the hand-built deck

def test_gap_per_sense_with_the_cell_above_and_below_the_chain():
    cell, chain = widths("filter_high_longer.txt"), widths("filter_low_longer.txt")
    printed = figures(filtbench.report(cell, chain))
    assert printed["width_ps"] == [241.162, 235.852]
    assert printed["chain_width_ps"] == [235.852, 241.162]

    # high: 5.31 / 235.852 = 0.022514, the cell above the chain
    # low: 5.31 / 241.162 = 0.022018, the cell below the chain
    assert printed["chain_gap_pct"] == [2.2514, 2.2018]


def test_gap_just_past_the_limit_in_either_order():
    # widths of the filtw1 bisection grid; 59.118 / 394.092 = 0.1500107 and 54.87 / 365.771 = 0.1500119
    lines = filtbench.report({"high": 453.21, "low": 310.901}, {"high": 394.092, "low": 365.771})
    assert figures(lines)["chain_gap_pct"] == [15.0011, 15.0012]


def test_equal_widths_have_no_gap():
    found = widths("filter_high_longer.txt")
    assert figures(filtbench.report(found, found))["chain_gap_pct"] == [0, 0]


# decks

def test_compose_includes_after_the_title(tmp_path):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    lines = filtbench.compose("filtw1.sp", [header, netlist]).splitlines()
    assert lines[0] == (BENCHES / "filtw1.sp").read_text().splitlines()[0]
    assert lines[1:4] == [f".include '{header}'", f".include '{netlist}'", ".param cload=5f"]
    assert filtbench.compose("filtw1.sp", [header], load_ff=100).splitlines()[2] == ".param cload=100f"


def test_compose_resolves_relative_includes(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    lines = filtbench.compose("chain_w1.sp", [Path("header.spice")]).splitlines()
    assert lines[1] == f".include '{tmp_path / 'header.spice'}'"


@pytest.mark.parametrize("deck", ["filtw1.sp", "filtw2.sp", "chain_w1.sp", "chain_w2.sp"])
def test_compose_takes_the_pulse_file_from_benches(deck):
    text = filtbench.compose(deck, [])
    assert f".include '{BENCHES / 'filtpulse.inc'}'\n" in text
    assert ".include filtpulse.inc" not in text


def test_compose_renames_the_filter_where_a_cell_is_given():
    lines = filtbench.compose("chain_w1.sp", [], cell="wv_filtw1_1").splitlines()
    assert "xhigh yhigh ahigh vdd 0 wv_filtw1_1" in lines
    assert "xlow ylow alow vdd 0 wv_filtw1_1" in lines
    assert "x1 a t1 vdd vss tap_w1" in lines

    kept = filtbench.compose("chain_w1.sp", []).splitlines()
    assert "xhigh yhigh ahigh vdd 0 chain_w1" in kept


def test_compose_of_a_missing_deck_fails():
    with pytest.raises(filtbench.BenchError, match="cannot read benches/filtw9.sp"):
        filtbench.compose("filtw9.sp", [])


def test_steps_are_those_of_the_deck():
    bounds = re.findall(r"(?m)^\s*while step < (\d+)$", (BENCHES / "filtpulse.inc").read_text())
    assert bounds == [str(filtbench.STEPS)]


def test_figures_are_those_the_deck_prints():
    text = (BENCHES / "filtpulse.inc").read_text()
    block = re.search(r'(?ms)^\s*echo "filtbench begin"$(.*?)^\s*echo "filtbench end"$', text)[1]
    printed = set(re.findall(r"(?m)^\s*meas tran (\w+) ", block)) | set(re.findall(r'(?m)^\s*echo "(\w+) = ', block))
    assert printed == filtbench.STEP_FIGURES


@pytest.mark.parametrize("bench", sorted(filtbench.DECKS))
def test_cell_and_chain_decks_bisect_alike(bench):
    def controls(deck):
        return re.findall(r"(?m)^let (shortest|longest|settle) = (\S+)$", (BENCHES / deck).read_text())

    cell, chain = filtbench.DECKS[bench]
    assert len(controls(cell)) == 3
    assert controls(cell) == controls(chain)


def devices(text, top):
    """(model, w, l) of every device under top, counted through its subcircuits."""
    bodies, name = {}, None
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            name = words[1]
            bodies[name] = []
        elif words[0].lower() == ".ends":
            name = None
        elif name and words[0][0].lower() in "mx":
            bodies[name].append(words)

    def expand(name):
        found = Counter()
        for words in bodies[name]:
            model = [word for word in words if "=" not in word][-1]
            if model in bodies:
                found += expand(model)
            else:
                sizes = dict(word.split("=") for word in words if "=" in word)
                found[(model, sizes["w"], sizes["l"])] += 1
        return found

    return expand(top)


@pytest.mark.parametrize("cell, chain", [("wv_filtw1_1", "chain_w1"), ("wv_filtw2_1", "chain_w2")])
def test_chain_deck_holds_the_devices_of_the_cell(cell, chain):
    built = devices((BENCHES / f"{chain}.sp").read_text(), chain)
    drawn = devices((ROOT / "cells" / f"{cell}.cdl").read_text(), cell)
    assert sum(built.values()) == 20
    assert built == drawn


def test_benches_are_those_of_the_signoff_config():
    config = tomllib.loads((ROOT / "signoff" / "wuvote.toml").read_text())
    commands = {bench["name"]: bench["command"] for bench in config["bench"] if "command" in bench
                and "filtbench" in bench["command"]}
    assert commands == {name: f"python3 benches/filtbench.py {name}" for name in filtbench.DECKS}


# as signoff runs it

@pytest.fixture
def signoff_environment(tmp_path, monkeypatch):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text(".param vdd=1.2\n")
    netlist.write_text("")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    return tmp_path


def stand_in(folder, script):
    """A bin folder whose ngspice runs script into the log that -o names, put first on PATH."""
    binary = folder / "bin" / "ngspice"
    binary.parent.mkdir()
    binary.write_text(f'#!/bin/sh\n[ "$2" = -o ] || exit 3\n{{\n{script}\n}} > "$3"\n')
    binary.chmod(0o755)
    return f"{binary.parent}:{os.environ['PATH']}"


def test_main_prints_both_senses_of_both_decks_at_each_load(signoff_environment, monkeypatch, capsys):
    cell, chain = CASES / "filter_high_longer.txt", CASES / "filter_low_longer.txt"
    script = f'case "$PWD" in\n*/cell_*) cat "{cell}" ;;\n*/chain_*) cat "{chain}" ;;\nesac'
    monkeypatch.setenv("PATH", stand_in(signoff_environment, script))
    assert filtbench.main(["filtbench.py", "filtw1"]) == 0
    group = ["width_ps = 241.1620", "width_ps = 235.8520",
             "chain_width_ps = 235.8520", "chain_width_ps = 241.1620",
             "chain_gap_pct = 2.2514", "chain_gap_pct = 2.2018"]
    assert capsys.readouterr().out.splitlines() == (["load_ff = 1"] + group + ["load_ff = 5"] + group
                                                    + ["load_ff = 100"] + group)

    # the cell's deck takes the header and the netlist, the chain's the header alone, and both the load
    run = signoff_environment / "run"
    for load in (1, 5, 100):
        cell_deck = (run / f"cell_{load}ff" / "deck.sp").read_text()
        chain_deck = (run / f"chain_{load}ff" / "deck.sp").read_text()
        assert "cells.spice" in cell_deck and "header.spice" in cell_deck
        assert "cells.spice" not in chain_deck and "header.spice" in chain_deck
        assert f".param cload={load}f" in cell_deck.splitlines() and f".param cload={load}f" in chain_deck.splitlines()
    assert "num_threads=1" in (run / "cell_1ff" / ".spiceinit").read_text()


def test_loads_span_the_liberty_tables():
    from wuvote.characteriser.decks import LOADS

    assert filtbench.LOADS_FF[0] == LOADS[0] * 1000 and filtbench.LOADS_FF[-1] == LOADS[-1] * 1000
    assert filtbench.STUDY_LOAD_FF in filtbench.LOADS_FF


def test_pulse_file_loads_y_with_the_bench_load():
    text = (BENCHES / "filtpulse.inc").read_text().splitlines()
    assert "chigh yhigh 0 {cload}" in text and "clow ylow 0 {cload}" in text


def test_main_fails_when_the_chain_output_is_broken(signoff_environment, monkeypatch, capsys):
    cell, chain = CASES / "filter_high_longer.txt", CASES / "filter_short.txt"
    script = f'case "$PWD" in\n*/cell_*) cat "{cell}" ;;\n*/chain_*) cat "{chain}" ;;\nesac'
    monkeypatch.setenv("PATH", stand_in(signoff_environment, script))
    assert filtbench.main(["filtbench.py", "filtw1"]) == 1
    done = capsys.readouterr()
    assert not done.out
    assert "13 steps where the bench makes 14" in done.err


def test_main_fails_when_ngspice_fails(signoff_environment, monkeypatch, capsys):
    monkeypatch.setenv("PATH", stand_in(signoff_environment, "echo 'ERROR: fatal error in ngspice'; exit 1"))
    assert filtbench.main(["filtbench.py", "filtw2"]) == 1
    done = capsys.readouterr()
    assert not done.out
    assert "ngspice exited 1" in done.err


def test_main_fails_without_ngspice(signoff_environment, monkeypatch, capsys):
    empty = signoff_environment / "empty"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))
    assert filtbench.main(["filtbench.py", "filtw1"]) == 1
    assert "ngspice is not on PATH" in capsys.readouterr().err


def test_main_fails_on_a_netlist_that_does_not_exist(signoff_environment, monkeypatch, capsys):
    # the real ngspice stops while it reads the deck, before any transient
    monkeypatch.setenv("SIGNOFF_NETLIST", str(signoff_environment / "none.spice"))
    assert filtbench.main(["filtbench.py", "filtw1"]) == 1
    assert "ngspice exited 1" in capsys.readouterr().err
    assert "none.spice" in (signoff_environment / "run" / "cell_1ff" / "ngspice.out").read_text()


def test_main_fails_without_the_kit(signoff_environment, monkeypatch, capsys):
    monkeypatch.setenv("PDK_ROOT", str(signoff_environment / "nokit"))
    assert filtbench.main(["filtbench.py", "filtw1"]) == 1
    assert "libs.tech/ngspice of ihp-sg13g2 is missing under" in capsys.readouterr().err


@pytest.mark.parametrize("name", ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"])
def test_main_refuses_to_run_outside_signoff(signoff_environment, monkeypatch, capsys, name):
    monkeypatch.delenv(name)
    assert filtbench.main(["filtbench.py", "filtw1"]) == 2
    assert f"{name} is not set" in capsys.readouterr().err


@pytest.mark.parametrize("argv", [["filtbench.py"], ["filtbench.py", "filtw3"], ["filtbench.py", "filtw1", "filtw2"]])
def test_main_refuses_an_unknown_bench(signoff_environment, argv):
    assert filtbench.main(argv) == 2


def test_script_without_signoff_exits_2():
    environment = {"PATH": os.environ["PATH"]}
    done = subprocess.run([sys.executable, str(SCRIPT), "filtw1"], env=environment, cwd=ROOT,
                          capture_output=True, text=True)
    assert done.returncode == 2
    assert "SIGNOFF_HEADER is not set" in done.stderr
