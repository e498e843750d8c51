import json

import pytest

from wuvote.characteriser.decks import read_corners
from wuvote.studies import filterwidth
from wuvote.studies.filterwidth import FilterError

TYP, SLOW = "typ_1p20V_25C", "slow_1p08V_125C"
CELL = "wv_filtw1_1"
KIT_PORTS = {"sg13g2_dlygate4sd1_1": "X A VDD VSS", "sg13g2_dlygate4sd3_1": "X A VDD VSS",
             "sg13g2_o21ai_1": "Y A1 A2 B1 VDD VSS", "sg13g2_nand2_1": "Y A B VDD VSS"}
NAMES = [CELL, "kit_filtw1", "kit_filtw1_sd3"]


def bench_output(high, low, shortest=50.0, longest=1500.0, steps=14):
    """ngspice's output of the bisection deck for a filter that passes pulses longer than high and low ps."""
    bounds = {"high": [shortest, longest], "low": [shortest, longest]}
    lines = []
    for step in range(steps):
        trial = {}
        for sense in bounds:
            rejected, reached = bounds[sense]
            trial[sense] = shortest if step == 0 else longest if step == 1 else (rejected + reached) / 2
        passed = {"high": trial["high"] > high, "low": trial["low"] > low}
        lines += ["filtbench begin", "supply               =  1.200000e+00",
                  f"high_peak            =  {1.19 if passed['high'] else 0.02:e} at=  4.0e-10",
                  f"low_trough           =  {0.01 if passed['low'] else 1.18:e} at=  4.0e-10",
                  f"step = {step}", f"high_ps = {trial['high']:.6g}", f"low_ps = {trial['low']:.6g}", "filtbench end"]
        if step > 1:
            for sense in bounds:
                bounds[sense][1 if passed[sense] else 0] = float(f"{trial[sense]:.6g}")
    return "\n".join(lines) + "\n"


def write_extracted(build, cell_ports="Y A VDD VSS", skip=()):
    folder = build / "extracted"
    folder.mkdir(parents=True, exist_ok=True)
    for cell, ports in {**KIT_PORTS, CELL: cell_ports}.items():
        if cell not in skip:
            (folder / f"{cell}.spice").write_text(f"* {cell}, extracted by Magic\n.subckt {cell} {ports}\n.ends\n")


@pytest.fixture
def project(tmp_path, monkeypatch):
    """A root with one filter source and a build with its extracted netlists; ngspice is replaced by a fake run."""
    root, build = tmp_path / "root", tmp_path / "build"
    (root / "cells").mkdir(parents=True)
    (root / "cells" / f"{CELL}.toml").write_text(
        f'cell = "{CELL}"\nfunction = "A"\ninputs = ["A"]\noutputs = ["Y"]\ncomparison = "filtw1"\n'
        'kit_composition = ["sg13g2_dlygate4sd1_1", "sg13g2_dlygate4sd1_1", "sg13g2_dlygate4sd1_1", '
        '"sg13g2_dlygate4sd1_1", "sg13g2_o21ai_1", "sg13g2_nand2_1", "sg13g2_nand2_1"]\nbench = "filtw1"\n')
    write_extracted(build)
    bench = filterwidth.bench_module()
    decks = {}
    # widths by the subcircuit the deck instantiates, unequal in both orders
    widths = {CELL: (231.0, 262.0), "kit_filtw1": (377.0, 291.0), "kit_filtw1_sd3": (455.0, 455.0)}

    def simulate(text, folder):
        decks[folder] = text
        (name,) = {line.split()[-1] for line in text.splitlines() if line.startswith(("xhigh", "xlow"))}
        return bench_output(*widths[name])

    monkeypatch.setattr(filterwidth, "ROOT", root)
    monkeypatch.setattr(bench, "simulate", simulate)
    return build, bench, decks, widths


def run(build, *cells):
    return filterwidth.main([*(cells or [CELL]), "--build", str(build), "--jobs", "1"])


def test_widths_written_for_every_netlist_and_corner(project):
    build, _, decks, widths = project
    assert run(build) == 0
    for corner in (TYP, SLOW):
        for name in NAMES:
            found = json.loads((build / "filters" / corner / f"{name}.json").read_text())
            high, low = widths[name]
            assert found["name"] == name and found["corner"] == corner and found["cell"] == CELL
            assert found["netlist"] == ("extracted" if name == CELL else "kit composition")
            assert found["deck"] == "filtw1.sp"
            # 12 halvings of 1450 ps leave a bracket of 0.35 ps below the true width
            assert high - 0.36 < found["high_ps"] <= high
            assert low - 0.36 < found["low_ps"] <= low
            assert found["run"] == str(build / "filters" / "runs" / corner / name)
    assert len(decks) == 6


def test_decks_include_the_corner_and_rename_the_filter(project):
    build, _, decks, _ = project
    assert run(build) == 0
    runs = build / "filters" / "runs"
    own = decks[runs / SLOW / CELL].splitlines()
    assert own[1:3] == [f".include '{(runs / SLOW / 'header.spice').resolve()}'",
                        f".include '{(build / 'extracted' / f'{CELL}.spice').resolve()}'"]
    assert "xhigh yhigh ahigh vdd 0 wv_filtw1_1" in own
    composed = decks[runs / TYP / "kit_filtw1"].splitlines()
    assert composed[2] == f".include '{(build / 'filters' / 'netlists' / 'kit_filtw1.spice').resolve()}'"
    assert "xhigh yhigh ahigh vdd 0 kit_filtw1" in composed and "xlow ylow alow vdd 0 kit_filtw1" in composed


def test_header_loads_the_corner_models():
    corners = {corner.name: corner for corner in read_corners()}
    typ = filterwidth.header_text(corners[TYP]).splitlines()
    slow = filterwidth.header_text(corners[SLOW]).splitlines()
    assert typ[1].endswith("cornerMOSlv.lib' mos_tt") and slow[1].endswith("cornerMOSlv.lib' mos_ss")
    assert typ[2:] == [".temp 25", ".param vdd=1.2"]
    assert slow[2:] == [".temp 125", ".param vdd=1.08"]


def test_missing_extracted_netlist_fails(project, capsys):
    build, _, decks, _ = project
    (build / "extracted" / f"{CELL}.spice").unlink()
    assert run(build) == 1
    assert f"{CELL} is not extracted" in capsys.readouterr().err
    assert decks == {}


def test_missing_kit_netlist_fails(project, capsys):
    build, _, decks, _ = project
    (build / "extracted" / "sg13g2_dlygate4sd3_1.spice").unlink()
    assert run(build) == 1
    assert "sg13g2_dlygate4sd3_1 is not extracted" in capsys.readouterr().err
    assert decks == {}


def test_cell_without_a_bench_fails(project, capsys):
    build, _, decks, _ = project
    source = filterwidth.ROOT / "cells" / f"{CELL}.toml"
    source.write_text(source.read_text().replace('bench = "filtw1"\n', ""))
    assert run(build) == 1
    assert f"cells/{CELL}.toml names no bench" in capsys.readouterr().err
    assert decks == {}


def test_unknown_bench_fails(project, capsys):
    build, _, _, _ = project
    source = filterwidth.ROOT / "cells" / f"{CELL}.toml"
    source.write_text(source.read_text().replace('bench = "filtw1"', 'bench = "filtw9"'))
    assert run(build) == 1
    assert "names the bench filtw9" in capsys.readouterr().err


def test_bench_of_another_filter_fails(project, capsys):
    build, _, decks, _ = project
    source = filterwidth.ROOT / "cells" / f"{CELL}.toml"
    source.write_text(source.read_text().replace('bench = "filtw1"', 'bench = "filtw2"'))
    assert run(build) == 1
    assert f"benches/filtw2.sp instantiates wv_filtw2_1, not {CELL}" in capsys.readouterr().err
    assert decks == {}


def test_missing_cell_source_fails(project, capsys):
    build, _, _, _ = project
    assert run(build, "wv_nocell_1") == 1
    assert "no cells/wv_nocell_1.toml" in capsys.readouterr().err


def test_ports_out_of_the_deck_order_fail(project, capsys):
    build, _, decks, _ = project
    write_extracted(build, cell_ports="A Y VDD VSS")
    assert run(build) == 1
    assert "has the ports A Y VDD VSS" in capsys.readouterr().err
    assert decks == {}


@pytest.mark.parametrize("output", ["", "filtbench begin\nsupply = 1.2\nhigh_peak = l.19\n",
                                    bench_output(231.0, 262.0, steps=13), bench_output(1600.0, 262.0)])
def test_garbled_bench_output_fails_and_leaves_no_width(project, monkeypatch, capsys, output):
    build, bench, _, _ = project
    assert run(build) == 0
    monkeypatch.setattr(bench, "simulate", lambda text, folder: output)
    assert run(build) == 1
    error = capsys.readouterr().err
    assert error.startswith(f"filterwidth: {CELL} at {TYP}: ") and error.count("\n") == 1
    assert not list((build / "filters").glob("*/*.json"))


def test_failed_simulation_fails(project, monkeypatch, capsys):
    build, bench, _, _ = project

    def simulate(text, folder):
        raise bench.BenchError(f"{folder}: ngspice exited 1")

    monkeypatch.setattr(bench, "simulate", simulate)
    assert run(build) == 1
    assert "ngspice exited 1" in capsys.readouterr().err


def test_missing_bench_script_fails(tmp_path):
    with pytest.raises(FilterError, match="no filter bench"):
        filterwidth.bench_module(tmp_path / "filtbench.py")
