import re
from pathlib import Path

import pytest

from wuvote.studies import pinaccess

ROOT = Path(__file__).resolve().parent.parent
FIXTURES = ROOT / "tests" / "fixtures" / "pinaccess"
IHP_TRACKS = """make_tracks Metal1 -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.48
make_tracks Metal2 -x_offset 0.0 -x_pitch 0.42 -y_offset 0.0 -y_pitch 0.42
make_tracks Metal3 -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.48
make_tracks Metal4 -x_offset 0.0 -x_pitch 0.42 -y_offset 0.0 -y_pitch 0.42
make_tracks Metal5 -x_offset 0.0 -x_pitch 3.48 -y_offset 0.0 -y_pitch 0.48
make_tracks TopMetal1 -x_offset 1.46 -x_pitch 2.28 -y_offset 1.46 -y_pitch 2.28
"""
DIRECTIONS = {"Metal1": "HORIZONTAL", "Metal2": "VERTICAL", "Metal3": "HORIZONTAL", "Metal4": "VERTICAL",
              "Metal5": "HORIZONTAL", "TopMetal1": "VERTICAL"}
MAJ3I_PINS = ["Y", "A", "B", "C"]
O21AI_PINS = ["B1", "Y", "A1", "A2"]


def ihp_vertical():
    grid = pinaccess.tracks(IHP_TRACKS, 1000)
    return pinaccess.vertical_tracks(DIRECTIONS, grid, "Metal2", "Metal5")


def fixture(name):
    return (FIXTURES / name).read_text()


# offsets and placement

def test_seven_offsets_on_the_ihp_grid():
    vertical = ihp_vertical()
    assert [name for name, _, _ in vertical] == ["Metal2", "Metal4"]
    found = pinaccess.offsets(480, vertical)
    assert found == [(step * 60, step * 60) for step in range(7)]


def test_top_metal_stays_out_of_the_offsets():
    grid = pinaccess.tracks(IHP_TRACKS, 1000)
    with_top = pinaccess.vertical_tracks(DIRECTIONS, grid, "Metal2", "TopMetal1")
    assert len(pinaccess.offsets(480, with_top)) == 133


def test_pitch_equal_to_the_site_gives_one_offset():
    assert pinaccess.offsets(480, [("Metal2", 0, 480)]) == [(0,)]


def test_track_offset_is_taken_from_the_origin():
    assert pinaccess.offsets(480, [("Metal2", 100, 420)])[:2] == [(320,), (380,)]


def test_period_at_the_limit_is_found():
    assert len(pinaccess.offsets(480, [("Metal2", 0, 997)])) == 997


def test_period_just_past_the_limit_fails():
    with pytest.raises(pinaccess.PinAccessError, match="do not repeat"):
        pinaccess.offsets(480, [("Metal2", 0, 1001)])


@pytest.mark.parametrize("width_sites", [7, 11, 27])
def test_each_copy_sits_in_its_own_offset_class(width_sites):
    sites, die_sites = pinaccess.placements(width_sites, 7)
    assert [site % 7 for site in sites] == list(range(7))
    assert all(later - earlier >= width_sites for earlier, later in zip(sites, sites[1:]))
    assert sites[0] >= 7 and die_sites == sites[-1] + width_sites + 7


def test_maj3i_copies_leave_one_site_between_them():
    sites, die_sites = pinaccess.placements(7, 7)
    assert sites == [7, 15, 23, 31, 39, 47, 55]
    assert die_sites == 69


def test_single_copy_lands_in_the_asked_class():
    sites, die_sites = pinaccess.placements(11, 7, [5])
    assert sites == [12] and die_sites == 30


def test_no_vertical_layer_in_range_fails():
    with pytest.raises(pinaccess.PinAccessError, match="no vertical layer"):
        pinaccess.vertical_tracks(DIRECTIONS, pinaccess.tracks(IHP_TRACKS, 1000), "Metal3", "Metal3")


def test_vertical_layer_without_tracks_fails():
    grid = pinaccess.tracks(IHP_TRACKS, 1000)
    del grid["Metal4"]
    with pytest.raises(pinaccess.PinAccessError, match="Metal4 has no tracks"):
        pinaccess.vertical_tracks(DIRECTIONS, grid, "Metal2", "Metal5")


def test_garbled_track_line_fails():
    with pytest.raises(pinaccess.PinAccessError, match=":2: cannot read"):
        pinaccess.tracks(IHP_TRACKS.replace("-x_pitch 0.42", "-x_pitch", 1), 1000)


def test_empty_track_script_fails():
    with pytest.raises(pinaccess.PinAccessError, match="makes no tracks"):
        pinaccess.tracks("\n# none\n", 1000)


def test_routing_layers_are_read_from_the_platform_settings():
    text = "export MIN_ROUTING_LAYER    ?= Metal2\nexport MAX_ROUTING_LAYER ?= Metal5\n"
    assert pinaccess.routing_layers(text) == ("Metal2", "Metal5")
    with pytest.raises(pinaccess.PinAccessError, match="MAX_ROUTING_LAYER"):
        pinaccess.routing_layers(text.splitlines()[0])


# LEF reading

def test_committed_lef_gives_size_and_signal_pins():
    width, height, pins = pinaccess.macro((ROOT / "lef" / "wv_maj3i_1.lef").read_text(), "wv_maj3i_1", "lef")
    # six sites of 0.48 um
    assert (width, height) == (2.88, 3.78)
    assert pins == MAJ3I_PINS


def test_lef_without_the_macro_fails():
    with pytest.raises(pinaccess.PinAccessError, match="no MACRO wv_maj3i_1"):
        pinaccess.macro("MACRO nokit_other\n  SIZE 1 BY 3.78 ;\nEND nokit_other\n", "wv_maj3i_1", "lef")


def test_garbled_size_fails():
    with pytest.raises(pinaccess.PinAccessError, match="cannot read the SIZE"):
        pinaccess.macro("MACRO wv_maj3i_1\n  SIZE 3.36 BY ;\nEND wv_maj3i_1\n", "wv_maj3i_1", "lef")


def test_macro_with_only_supply_pins_fails():
    text = "MACRO wv_maj3i_1\n  SIZE 3.36 BY 3.78 ;\n  PIN VDD\n    USE POWER ;\n  END VDD\nEND wv_maj3i_1\n"
    with pytest.raises(pinaccess.PinAccessError, match="no signal pin"):
        pinaccess.macro(text, "wv_maj3i_1", "lef")


def test_missing_site_fails():
    with pytest.raises(pinaccess.PinAccessError, match="no SITE CoreSite"):
        pinaccess.site_size("SITE nokit_site\n  SIZE 0.48 BY 3.78 ;\nEND nokit_site\n", "lef")


# written DEF and Tcl

def test_block_def_places_each_copy_and_gives_every_signal_pin_a_net():
    sites, die_sites = pinaccess.placements(7, 7)
    text = pinaccess.block_def("wv_maj3i_1", MAJ3I_PINS, sites, die_sites, 480, 3780)
    lines = text.splitlines()
    assert "DIEAREA ( 0 0 ) ( 33120 3780 ) ;" in lines
    assert "ROW core_row CoreSite 0 0 N DO 69 BY 1 STEP 480 0 ;" in lines
    assert "COMPONENTS 7 ;" in lines and "NETS 28 ;" in lines
    assert "- copy1 wv_maj3i_1 + PLACED ( 7200 0 ) N ;" in lines
    assert "- copy6_C ( copy6 C ) ;" in lines
    assert not any("VDD" in line or "VSS" in line for line in lines)
    assert lines[-1] == "END DESIGN"


def test_script_reads_the_block_and_runs_pin_access_on_one_thread():
    text = pinaccess.script([Path("/p/tech.lef"), Path("/p/cells.lef")], Path("/p/make_tracks.tcl"),
                            "Metal2", "Metal5", O21AI_PINS)
    lines = text.splitlines()
    assert lines[0] == "set_thread_count 1"
    assert lines[1:4] == ["read_lef {/p/tech.lef}", "read_lef {/p/cells.lef}", "read_def block.def"]
    assert "source {/p/make_tracks.tcl}" in lines
    assert "set_routing_layers -signal Metal2-Metal5" in lines
    assert lines.count("pin_access") == 1
    assert lines.index("pin_access") > lines.index("source {/p/make_tracks.tcl}")
    assert "foreach pin {B1 Y A1 A2} { set count($pin) 0 }" in lines


# OpenROAD output

def test_block_log_is_read():
    found = pinaccess.parse_log(fixture("wv_maj3i_1_block.txt"), 7, MAJ3I_PINS)
    assert found["cpu_s"] == pytest.approx(6.860383)
    assert found["wall_s"] == pytest.approx(6.750969)
    assert found["points"] == {"Y": 28, "A": 37, "B": 16, "C": 25}
    assert found["statistics"]["stdCellPinNoAp"] == 0


def test_one_copy_log_is_read():
    found = pinaccess.parse_log(fixture("sg13g2_o21ai_1_offset2.txt"), 1, O21AI_PINS)
    assert found["points"] == {"B1": 6, "Y": 3, "A1": 4, "A2": 5}


def test_missing_log_fails(tmp_path):
    with pytest.raises(pinaccess.PinAccessError, match="does not exist"):
        pinaccess.read_text(tmp_path / "openroad.log", "OpenROAD log", pinaccess.PinAccessError)


def test_empty_log_fails():
    with pytest.raises(pinaccess.PinAccessError, match="did not complete"):
        pinaccess.parse_log("", 7, MAJ3I_PINS)


def test_log_cut_after_pin_access_fails():
    text = fixture("wv_maj3i_1_block.txt")
    with pytest.raises(pinaccess.PinAccessError, match="0 readable pin_access times"):
        pinaccess.parse_log(text[:text.index("wuvote pin_access")], 7, MAJ3I_PINS)


def test_log_without_a_pin_count_fails():
    text = fixture("wv_maj3i_1_block.txt")
    with pytest.raises(pinaccess.PinAccessError, match="access points of"):
        pinaccess.parse_log(text.replace("wuvote access_points B 16\n", ""), 7, MAJ3I_PINS)


def test_garbled_time_fails():
    text = fixture("wv_maj3i_1_block.txt").replace("cpu_s 6.860383", "cpu_s six")
    with pytest.raises(pinaccess.PinAccessError, match="readable pin_access times"):
        pinaccess.parse_log(text, 7, MAJ3I_PINS)


def test_garbled_count_fails():
    text = fixture("wv_maj3i_1_block.txt").replace("access_points C 25", "access_points C many")
    with pytest.raises(pinaccess.PinAccessError, match="cannot read"):
        pinaccess.parse_log(text, 7, MAJ3I_PINS)


def test_counts_that_miss_the_reported_total_fail():
    text = fixture("wv_maj3i_1_block.txt").replace("access_points C 25", "access_points C 24")
    with pytest.raises(pinaccess.PinAccessError, match="do not add up"):
        pinaccess.parse_log(text, 7, MAJ3I_PINS)


def test_copies_merged_into_fewer_offsets_fail():
    text = fixture("wv_maj3i_1_block.txt").replace("#unique  instances     = 7", "#unique  instances     = 6")
    with pytest.raises(pinaccess.PinAccessError, match="6 unique of 7"):
        pinaccess.parse_log(text, 7, MAJ3I_PINS)


def test_pins_without_nets_fail():
    text = fixture("wv_maj3i_1_block.txt").replace("#stdCellPinCnt         = 28", "#stdCellPinCnt         = 0")
    with pytest.raises(pinaccess.PinAccessError, match="0 pins scanned"):
        pinaccess.parse_log(text, 7, MAJ3I_PINS)


def test_error_line_fails():
    text = fixture("wv_maj3i_1_block.txt") + "[ERROR DRT-0073] No access point for copy3/B.\n"
    with pytest.raises(pinaccess.PinAccessError, match="DRT-0073"):
        pinaccess.parse_log(text, 7, MAJ3I_PINS)


def test_binary_log_fails():
    with pytest.raises(pinaccess.PinAccessError, match="garbled"):
        pinaccess.parse_log("Complete pin access.\0", 7, MAJ3I_PINS)


# ratios

def test_median_of_pair_ratios_in_both_orders():
    cell, kit = [6.0, 2.0, 3.0], [2.0, 1.0, 2.0]
    forward = pinaccess.ratios(cell, kit)
    backward = pinaccess.ratios(cell[::-1], kit[::-1])
    for found in (forward, backward):
        assert found["median"] == pytest.approx(2.0)
        assert found["least"] == pytest.approx(1.5)
        assert found["greatest"] == pytest.approx(3.0)
    assert forward["pairs"] == [3.0, 2.0, 1.5]


def test_median_is_taken_of_ratios_not_of_times():
    # medians of the times alone would give 3.0 / 2.0
    found = pinaccess.ratios([1.0, 3.0, 9.0], [1.0, 2.0, 9.0])
    assert found["median"] == pytest.approx(1.0)


def test_even_pair_count_takes_the_middle_mean():
    assert pinaccess.ratios([2.0, 4.0], [1.0, 1.0])["median"] == pytest.approx(3.0)


def test_zero_kit_time_fails():
    with pytest.raises(pinaccess.PinAccessError, match="no measurable time"):
        pinaccess.ratios([1.0, 1.0], [1.0, 0.0])


def test_unpaired_runs_fail():
    with pytest.raises(pinaccess.PinAccessError, match="2 cell runs against 1"):
        pinaccess.ratios([1.0, 1.0], [1.0])
    with pytest.raises(pinaccess.PinAccessError, match="0 cell runs"):
        pinaccess.ratios([], [])


# command line

def test_missing_platform_fails(monkeypatch, tmp_path, capsys):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    assert pinaccess.main(["wv_maj3i_1", "sg13g2_o21ai_1", "--out", str(tmp_path)]) == 1
    assert "FLOW_HOME" in capsys.readouterr().err


def test_wrong_platform_fails(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("FLOW_HOME", str(tmp_path / "nokit"))
    assert pinaccess.main(["wv_maj3i_1", "sg13g2_o21ai_1", "--out", str(tmp_path)]) == 1
    assert "missing" in capsys.readouterr().err


def test_unequal_pin_counts_fail_before_any_run(tmp_path, capsys):
    assert pinaccess.main(["wv_majnp_1", "sg13g2_o21ai_1", "--out", str(tmp_path)]) == 1
    assert "5 signal pins" in capsys.readouterr().err
    assert not list(tmp_path.iterdir())


def test_missing_cell_lef_fails(tmp_path, capsys):
    assert pinaccess.main(["wv_maj3i_1", "sg13g2_o21ai_1", "--lef", str(tmp_path / "none.lef"),
                           "--out", str(tmp_path)]) == 1
    assert "does not exist" in capsys.readouterr().err


def test_cell_off_the_site_grid_fails(tmp_path):
    lef = re.sub(r"SIZE \S+ BY", "SIZE 3.40 BY", (ROOT / "lef" / "wv_maj3i_1.lef").read_text())
    (tmp_path / "wv_maj3i_1.lef").write_text(lef)
    with pytest.raises(pinaccess.PinAccessError, match="not a whole number of sites"):
        pinaccess.Block("wv_maj3i_1", tmp_path / "wv_maj3i_1.lef", pinaccess.platform())
