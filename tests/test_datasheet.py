import shutil
from pathlib import Path

import klayout.db as db
import pytest

from wuvote import datasheet, function, libparse

CASES = Path(__file__).parent / "cases" / "datasheet"
CELL = "wv_maj3i_1"
TYP, SLOW = datasheet.CORNERS


def copy_build(tmp_path):
    build = tmp_path / "build"
    shutil.copytree(CASES, build)
    return build


def write_gds(build):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(CELL)
    cell.shapes(layout.layer(189, 4)).insert(db.Box(0, 0, 3360, 3780))
    cell.shapes(layout.layer(8, 0)).insert(db.Box(240, 1000, 720, 2000))
    (build / "gds").mkdir(exist_ok=True)
    layout.write(str(build / "gds" / f"{CELL}.gds"))


def section(text, title):
    """Rows of the table under a heading, as {first cell: {column: cell}}."""
    lines = text.split(f"## {title}\n", 1)[1].split("\n## ", 1)[0].splitlines()
    rows = [line for line in lines if line.startswith("|")]
    header = [item.strip() for item in rows[0].strip("|").split(" | ")]
    found = {}
    for row in rows[2:]:
        cells = [item.strip() for item in row.strip("|").split(" | ")]
        found.setdefault(cells[0], []).append(dict(zip(header, cells)))
    return found


def test_pin_rows():
    pins = section(datasheet.sheet(CELL, CASES), "Pins")
    assert list(pins) == ["A", "B", "C", "Y"]
    assert pins["C"][0] == {"pin": "C", "direction": "input", "capacitance typ (fF)": "2.70",
                            "capacitance slow (fF)": "2.90", "function": ""}
    assert pins["Y"][0]["direction"] == "output"
    assert pins["Y"][0]["function"] == r"`!(A&B \| B&C \| C&A)`"


def test_delay_matches_a_hand_lookup():
    delays = section(datasheet.sheet(CELL, CASES), "Delay")
    row = next(row for row in delays["B to Y"] if row["input slew (ns)"] == "0.14")
    assert row["load (fF)"] == "10"

    library = libparse.read(CASES / "lib" / f"wuvote_{SLOW}.lib")
    pin = library.one("cell", CELL).one("pin", "Y")
    timing = next(group for group in pin.find("timing") if group.attrs["related_pin"] == "B")
    index_1, index_2, values = timing.one("cell_fall").table(library)
    expected = values[index_1.index(0.14)][index_2.index(0.01)]
    # 1.4 * (0.022 + 0.35 * 0.14 + 3.2 * 0.01) ns, as the case file was written
    assert expected == pytest.approx(0.1442)
    assert row["fall slow (ps)"] == f"{expected * 1e3:.1f}" == "144.2"
    assert row["fall typ (ps)"] == "103.0"


def test_energy_and_leakage():
    text = datasheet.sheet(CELL, CASES)
    energy = section(text, "Energy")
    # rise 0.004 + 0.001 * 0.05 - 0.002 * 0.003 and fall 0.0045 + 0.001 * 0.05 - 0.001 * 0.003 pJ
    assert energy["A"][0]["typ (fJ)"] == "8.59"
    leakage = section(text, "Leakage")
    assert leakage["cell_leakage_power"][0]["typ (pW)"] == "129.2"
    assert leakage["least state"][0]["slow (pW)"] == "89.0 (`!A&!B&!C`)"
    assert leakage["greatest state"][0]["typ (pW)"] == "184.0 (`A&!B&C`)"
    assert leakage["greatest state"][0]["slow (pW)"] == "1060.0 (`A&B&!C`)"


def test_capacitance_lands_in_its_corner_column():
    # A is larger at typ and B is larger at slow, so a swapped column shows in either order
    for corners in ((TYP, SLOW), (SLOW, TYP)):
        pins = section(datasheet.sheet(CELL, CASES, corners=corners), "Pins")
        assert pins["A"][0]["capacitance typ (fF)"] == "5.20"
        assert pins["A"][0]["capacitance slow (fF)"] == "4.90"
        assert pins["B"][0]["capacitance typ (fF)"] == "4.60"
        assert pins["B"][0]["capacitance slow (fF)"] == "5.00"
        header = next(line for line in datasheet.sheet(CELL, CASES, corners=corners).splitlines()
                      if line.startswith("| pin | direction"))
        first, second = (name.split("_")[0] for name in corners)
        assert header.index(f"capacitance {first}") < header.index(f"capacitance {second}")


def test_point_off_the_grid_raises():
    library = libparse.read(CASES / "lib" / f"wuvote_{TYP}.lib")
    rise = library.one("cell", CELL).one("pin", "Y").find("timing")[0].one("cell_rise")
    assert datasheet.lookup(rise, library, 0.05, 0.003) == pytest.approx(0.0675)
    with pytest.raises(datasheet.DatasheetError, match="input slew 0.1 is not on the grid"):
        datasheet.lookup(rise, library, 0.1, 0.003)
    with pytest.raises(datasheet.DatasheetError, match="load 0.005 is not on the grid"):
        datasheet.lookup(rise, library, 0.05, 0.005)


def test_missing_liberty_raises(tmp_path):
    build = copy_build(tmp_path)
    (build / "lib" / f"wuvote_{SLOW}.lib").unlink()
    with pytest.raises(datasheet.DatasheetError, match="no Liberty file"):
        datasheet.sheet(CELL, build)


def test_missing_lef_raises(tmp_path):
    build = copy_build(tmp_path)
    (build / "lef" / f"{CELL}.lef").unlink()
    with pytest.raises(datasheet.DatasheetError, match="no LEF file"):
        datasheet.sheet(CELL, build)


def test_cell_missing_from_liberty_raises(tmp_path):
    build = copy_build(tmp_path)
    path = build / "lib" / f"wuvote_{TYP}.lib"
    path.write_text(path.read_text().replace(f"cell ({CELL})", "cell (wv_other_1)"))
    with pytest.raises(datasheet.DatasheetError, match=f"no cell {CELL}"):
        datasheet.sheet(CELL, build)


def test_garbled_liberty_raises(tmp_path):
    build = copy_build(tmp_path)
    path = build / "lib" / f"wuvote_{TYP}.lib"
    path.write_text(path.read_text().replace("capacitance : 0.0052;", "capacitance : 0.0052"))
    with pytest.raises(datasheet.DatasheetError, match="line"):
        datasheet.sheet(CELL, build)


def test_stale_function_raises(tmp_path):
    build = copy_build(tmp_path)
    path = build / "lib" / f"wuvote_{SLOW}.lib"
    path.write_text(path.read_text().replace("!(A&B | B&C | C&A)", "!(A&B | C)"))
    with pytest.raises(datasheet.DatasheetError, match="differs"):
        datasheet.sheet(CELL, build)


def test_command_line_writes_sheet_and_picture(tmp_path):
    build = copy_build(tmp_path)
    write_gds(build)
    assert datasheet.main([CELL, "--build", str(build)]) == 0
    folder = build / "doc" / "datasheets"
    text = (folder / f"{CELL}.md").read_text()
    assert (folder / f"{CELL}.png").read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    assert text == datasheet.sheet(CELL, CASES)
    assert str(tmp_path) not in text and str(datasheet.ROOT) not in text
    assert f"](../../build/doc/datasheets/{CELL}.png)" in text
    assert "generated by `python -m wuvote.datasheet`" in text
    assert text.startswith(f"# {CELL}\n\n{CELL} is a static mirror majority-invert gate of drive "
                           "strength X1 with Y = !(AB + BC + CA). The cell is 3.36 um wide "
                           "(7 sites of 0.48 um) by 3.78 um high, an area of 12.70 um2.")


def test_missing_gds_reports_one_line(tmp_path, capsys):
    build = copy_build(tmp_path)
    assert datasheet.main([CELL, "--build", str(build)]) == 1
    error = capsys.readouterr().err
    assert error.startswith("datasheet: no GDS file") and error.count("\n") == 1
    assert not (build / "doc").exists()


def test_textbook_notation():
    cases = {"!(A&B | B&C | C&A)": "!(AB + BC + CA)",
             "A*(B+C)": "A(B + C)",
             "!A1 & A2 | B1": "!A1 & A2 + B1",
             "!(A^B)": "!(A ^ B)"}
    for text, expected in cases.items():
        assert datasheet.textbook(function.parse(text).tree) == expected
