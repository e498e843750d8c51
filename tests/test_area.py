import tomllib
from pathlib import Path

import pytest

from wuvote.studies import area

ROOT = Path(__file__).resolve().parent.parent


def test_kit_composition_matches_a_hand_sum():
    rows = area.compare(["wv_maj3i_1"], ROOT / "lef")
    cell, width, ours, composition, kit_area = rows[0]
    # o21ai_1 2.40 + nand2_1 1.92 + and2_1 2.40 = 6.72 um of row, times 3.78 um
    assert kit_area == pytest.approx(6.72 * 3.78, abs=1e-6)
    # six sites of 0.48 um
    assert width == pytest.approx(2.88)
    assert ours == pytest.approx(2.88 * 3.78)
    assert ours < kit_area


def test_np_composition_matches_a_hand_sum():
    cell, width, ours, composition, kit_area = area.compare(["wv_majnp_1"], ROOT / "lef")[0]
    # o21ai_1 2.40 + two nand2_1 1.92 + and2_1 2.40 = 8.64 um of row
    assert kit_area == pytest.approx(8.64 * 3.78, abs=1e-6)
    assert width == pytest.approx(6.24)


def test_filter_compositions_match_a_hand_sum():
    narrow, wide = area.compare(["wv_filtw1_1", "wv_filtw2_1"], ROOT / "lef")
    # four dlygate4sd1_1 of 3.84 um or four dlygate4sd3_1 of 4.32 um, o21ai_1 2.40 and two nand2_1 1.92
    assert narrow[4] == pytest.approx((4 * 3.84 + 2.40 + 2 * 1.92) * 3.78, abs=1e-6)
    assert wide[4] == pytest.approx((4 * 4.32 + 2.40 + 2 * 1.92) * 3.78, abs=1e-6)


def test_committed_table_is_current():
    cells = tomllib.loads((ROOT / "signoff" / "wuvote.toml").read_text())["library"]["cells"]
    text = area.markdown(area.compare(cells, ROOT / "lef"))
    assert (ROOT / "doc" / "area.md").read_text() == text


def test_garbled_size_line_fails(tmp_path):
    (tmp_path / "wv_maj3i_1.lef").write_text("MACRO wv_maj3i_1\n  SIZE 3.36 BY ;\nEND wv_maj3i_1\n")
    with pytest.raises(area.AreaError, match="cannot read the SIZE"):
        area.compare(["wv_maj3i_1"], tmp_path)


def test_missing_lef_fails(tmp_path):
    assert area.main(["wv_maj3i_1", "--lef", str(tmp_path)]) == 1


def test_lef_without_the_macro_fails(tmp_path):
    (tmp_path / "wv_maj3i_1.lef").write_text("MACRO nokit_other\n  SIZE 1 BY 3.78 ;\nEND nokit_other\n")
    with pytest.raises(area.AreaError, match="no MACRO"):
        area.compare(["wv_maj3i_1"], tmp_path)


def test_missing_kit_fails(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/nonexistent/nokit")
    with pytest.raises(area.AreaError, match="missing"):
        area.compare(["wv_maj3i_1"], ROOT / "lef")


def test_unknown_kit_cell_fails(tmp_path):
    (tmp_path / "cells").mkdir()
    (tmp_path / "cells" / "wv_maj3i_1.toml").write_text('kit_composition = ["nokit_nand2_1"]\n')
    with pytest.raises(area.AreaError, match="nokit_nand2_1"):
        area.compare(["wv_maj3i_1"], ROOT / "lef", root=tmp_path)
