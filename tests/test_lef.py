import re

from wuvote.generator.draw import Drawing
from wuvote.generator.lef import write_lef


def drawing(grid):
    found = Drawing(grid, "nokit_cell", 960)
    found.wire("VSS", 0, -220, 960, 220)
    found.wire("VDD", 0, 3560, 960, 4000)
    found.wire("A", 100, 1500, 400, 1700)
    found.wire("Y", 600, 800, 760, 2800)
    found.wire("n1", 300, 800, 460, 1200)
    found.gate_area["A"] = 1580 * 130
    found.diffusion_area["Y"] = 340 * 1580
    return found


def test_metal2_goes_under_an_obstruction(grid, tmp_path):
    cell = drawing(grid)
    cell.upper("n1", 200, 400, 400, 3000)
    write_lef(cell, tmp_path / "cell.lef", ["Y", "A", "VDD", "VSS"], ["A"], ["Y"], "a test")
    text = (tmp_path / "cell.lef").read_text()
    obstruction = re.search(r"^  OBS\n(.*?)^  END$", text, re.M | re.S).group(1)
    assert "    LAYER Metal1 ;\n      RECT 0.3 0.8 0.46 1.2 ;" in obstruction
    assert "    LAYER Metal2 ;\n      RECT 0.2 0.4 0.4 3 ;" in obstruction


def test_no_metal2_no_metal2_obstruction(grid, tmp_path):
    write_lef(drawing(grid), tmp_path / "cell.lef", ["Y", "A", "VDD", "VSS"], ["A"], ["Y"], "a test")
    assert "Metal2" not in (tmp_path / "cell.lef").read_text()


def test_antenna_areas(grid, tmp_path):
    write_lef(drawing(grid), tmp_path / "cell.lef", ["Y", "A", "VDD", "VSS"], ["A"], ["Y"], "a test")
    text = (tmp_path / "cell.lef").read_text()
    assert re.search(r"PIN A\n    DIRECTION INPUT ;\n    USE SIGNAL ;\n    ANTENNAGATEAREA 0.2054 ;", text)
    assert re.search(r"PIN Y\n    DIRECTION OUTPUT ;\n    USE SIGNAL ;\n    ANTENNADIFFAREA 0.5372 ;", text)
    assert text.count("ANTENNA") == 2
