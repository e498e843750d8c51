import importlib
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
LIBRARY = ROOT / "lib" / "wuvote_typ_1p20V_25C.lib"

# npretention imports filtbench and npreduce from its own folder
sys.path.insert(0, str(BENCHES))
npretention = importlib.import_module("npretention")


def test_published_setup_is_read_at_the_code_point():
    # lib/wuvote_typ_1p20V_25C.lib, setup_rising of A, data 0.14 ns by clock 0.14 ns
    assert npretention.published_setup(LIBRARY, "A", "CLK") == pytest.approx(-0.165)


def test_published_setup_of_each_pin_differs():
    values = [npretention.published_setup(LIBRARY, pin, "CLK") for pin in "ABC"]
    assert len(set(values)) == 3


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace('cell (wv_majnp_1)', 'cell (wv_majnp_9)'), "has no cell wv_majnp_1"),
    (lambda text: text.replace("timing_type : setup_rising;", "timing_type : setup_falling;"),
     "no setup_rising"),
    (lambda text: text.replace('"0.02, 0.14, 1"', '"0.02, 0.15, 1"'), "no point at data 0.14 ns"),
    (lambda text: text.replace("-0.165,", "-0.16x,", 1), "wuvote_typ"),
])
def test_published_setup_of_a_changed_library_fails(tmp_path, edit, message):
    changed = tmp_path / "wuvote_typ_1p20V_25C.lib"
    changed.write_text(edit(LIBRARY.read_text()))
    with pytest.raises(npretention.BenchError, match=message):
        npretention.published_setup(changed, "A", "CLK")


def test_published_setup_of_a_missing_library_fails(tmp_path):
    with pytest.raises(npretention.BenchError, match="does not exist"):
        npretention.published_setup(tmp_path / "none.lib", "A", "CLK")


def test_main_outside_signoff_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER"):
        monkeypatch.delenv(name, raising=False)
    assert npretention.main(["npretention.py"]) == 2
    assert "is not set" in capsys.readouterr().err


def test_setup_deck_runs_every_pin_side_state_and_preceding_code_at_the_published_setup():
    target = npretention.own_target("wv_majnp_1", root=ROOT, netlist=ROOT / "cells" / "wv_majnp_1.cdl")
    corner = npretention.corner_named("typ_1p20V_25C")
    text, labels = npretention.setup_deck(target, corner, LIBRARY, [])
    assert text.count("\ntran ") == len(labels) == 3 * 2 * 8
    assert sum("setup of A" in label and "setup -165.0 ps" in label for label in labels) == 16
    # the clock's second rise is 5.2 ns plus half its 0.233 ns ramp; A falls 165.0 ps after it
    first = next(line for line in text.splitlines() if line.startswith("alter @va[pwl]"))
    *_, start, _, end, _ = first.split()[3:-1]
    assert (float(start) + float(end)) / 2 == pytest.approx(5.2e-9 + 0.14 / 0.6 / 2 * 1e-9 + 0.165e-9, abs=1e-13)
