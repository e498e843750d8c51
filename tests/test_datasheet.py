import shutil
from pathlib import Path

import klayout.db as db
import pytest

from wuvote.studies import datasheet
from wuvote.characteriser import function
from wuvote.characteriser import libparse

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
    assert "generated by `python -m wuvote.studies.datasheet`" in text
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


NP = "wv_majnp_1"


def edit_cell(path, cell, change):
    """Apply change to the lines of one cell of a Liberty file."""
    lines = path.read_text().splitlines()
    start = lines.index(f"  cell ({cell}) {{")
    end = lines.index("  }", start)
    lines[start:end + 1] = change(lines[start:end + 1])
    path.write_text("\n".join(lines) + "\n")


def group_at(lines, index):
    """The first and last line of the group whose header or attribute is at index."""
    indent = len(lines[index]) - len(lines[index].lstrip())
    if not lines[index].rstrip().endswith("{"):
        indent -= 2
        while not (lines[index].startswith(" " * indent + "timing") or
                   lines[index].startswith(" " * indent + "pin")):
            index -= 1
    end = index + 1
    while lines[end] != " " * indent + "}":
        end += 1
    return index, end


def drop(pin, marker):
    """A change that removes the group holding marker from the given pin."""
    def change(lines):
        start = lines.index(f"    pin ({pin}) {{")
        index = next(number for number in range(start, len(lines)) if lines[number].strip() == marker)
        first, last = group_at(lines, index)
        return lines[:first] + lines[last + 1:]
    return change


def test_dynamic_sheet_opens_with_its_phases():
    text = datasheet.sheet(NP, CASES)
    assert text.startswith(f"# {NP}\n\n{NP} is an np-dynamic (NORA) majority gate of drive strength X1 with "
                           "Y = CLK & (AB + BC + CA). The cell is 5.28 um wide (11 sites of 0.48 um)")
    assert ("While CLK is low (precharge), Y is held low whatever A, B and C are. When CLK rises (evaluate), "
            "Y rises if AB + BC + CA is true") in text
    assert "## Setup and hold" in text and "### Setup" in text and "### Hold" in text


def test_dynamic_pins_include_the_clock():
    pins = section(datasheet.sheet(NP, CASES), "Pins")
    assert list(pins) == ["A", "B", "C", "CLK", "Y"]
    assert pins["CLK"][0]["capacitance typ (fF)"] == "5.60"
    assert pins["CLK"][0]["capacitance slow (fF)"] == "5.30"


def test_dynamic_data_arcs_show_a_dash_for_fall():
    text = datasheet.sheet(NP, CASES)
    delays = section(text, "Delay")
    assert list(delays) == ["CLK to Y", "A to Y", "B to Y", "C to Y"]
    for arc in ("A to Y", "B to Y", "C to Y"):
        for row in delays[arc]:
            assert row["fall typ (ps)"] == row["fall slow (ps)"] == "-"
    # A rise is 0.05 + 0.4 * 0.14 + 4 * 0.01 ns at typ and 1.4 times that at slow
    row = next(row for row in delays["A to Y"] if row["input slew (ns)"] == "0.14")
    assert (row["rise typ (ps)"], row["rise slow (ps)"]) == ("146.0", "204.4")
    # CLK rise 0.03 + 0.3 * 0.38 + 4 * 0.03 and fall 0.02 + 0.2 * 0.38 + 3 * 0.03 ns
    row = next(row for row in delays["CLK to Y"] if row["input slew (ns)"] == "0.38")
    assert [row[key] for key in ("rise typ (ps)", "rise slow (ps)", "fall typ (ps)", "fall slow (ps)")] == [
        "264.0", "369.6", "186.0", "260.4"]
    assert "so its fall delay is shown as -" in text


def test_dynamic_energy():
    energy = section(datasheet.sheet(NP, CASES), "Energy")
    # rise 0.0045 - 0.0002 + 0.001 * 0.05 - 0.002 * 0.003 and fall -0.0016 - 0.0001 + 0.0005 * 0.05 pJ, 0.8 at slow
    assert (energy["B"][0]["typ (fJ)"], energy["B"][0]["slow (fJ)"]) == ("2.67", "2.13")
    assert (energy["CLK"][0]["typ (fJ)"], energy["CLK"][0]["slow (fJ)"]) == ("21.09", "16.87")


def constraint_rows(text, kind):
    lines = text.split(f"### {kind}\n", 1)[1].split("\n#", 1)[0].splitlines()
    rows = [line for line in lines if line.startswith("|")]
    header = [item.strip() for item in rows[0].strip("|").split(" | ")]
    return {tuple(cells[:2]): dict(zip(header, cells))
            for cells in ([item.strip() for item in row.strip("|").split(" | ")] for row in rows[2:])}


def test_setup_and_hold_tables_in_either_corner_order():
    for corners in ((TYP, SLOW), (SLOW, TYP)):
        text = datasheet.sheet(NP, CASES, corners=corners)
        setup, hold = constraint_rows(text, "Setup"), constraint_rows(text, "Hold")
        assert len(setup) == len(hold) == 9
        # setup of A at data 0.14 and clock 1 ns: -0.03 + 0.05 * 0.14 - 0.06 ns, 1.4 times that plus 0.01 at slow
        assert setup["A", "0.14"]["typ, CLK slew 1 ns (ps)"] == "-83.0"
        assert setup["A", "0.14"]["slow, CLK slew 1 ns (ps)"] == "-106.2"
        # C is 8 ps earlier than A
        assert setup["C", "0.14"]["typ, CLK slew 1 ns (ps)"] == "-91.0"
        # hold of B at data 1 and clock 0.02 ns: -0.04 - 0.02 - 0.002 - 0.002 ns, 1.4 times the first three at slow
        assert hold["B", "1"]["typ, CLK slew 0.02 ns (ps)"] == "-64.0"
        assert hold["B", "1"]["slow, CLK slew 0.02 ns (ps)"] == "-88.8"
    assert "a negative figure lets the data edge come that much after CLK rises" in text


def test_setup_without_hold_raises(tmp_path):
    build = copy_build(tmp_path)
    edit_cell(build / "lib" / f"wuvote_{SLOW}.lib", NP, drop("B", "timing_type : hold_falling;"))
    with pytest.raises(datasheet.DatasheetError,
                       match=r"pin \(B\) at line \d+ has a setup_rising group related to CLK but no hold_falling"):
        datasheet.sheet(NP, build)


def test_hold_without_setup_raises(tmp_path):
    build = copy_build(tmp_path)
    edit_cell(build / "lib" / f"wuvote_{TYP}.lib", NP, drop("C", "timing_type : setup_rising;"))
    with pytest.raises(datasheet.DatasheetError, match="has a hold_falling group related to CLK but no setup_rising"):
        datasheet.sheet(NP, build)


def test_setup_group_without_its_table_raises(tmp_path):
    build = copy_build(tmp_path)
    edit_cell(build / "lib" / f"wuvote_{TYP}.lib", NP, drop("A", "fall_constraint (constraint_template) {"))
    with pytest.raises(datasheet.DatasheetError, match=r"setup_rising of pin \(A\) at line \d+ has no fall_constraint"):
        datasheet.sheet(NP, build)


def test_garbled_constraint_raises(tmp_path):
    build = copy_build(tmp_path)
    path = build / "lib" / f"wuvote_{TYP}.lib"
    edit_cell(path, NP, lambda lines: [line.replace('"-0.0302, ', '"-0.0302 -0.03, ', 1) for line in lines])
    assert "-0.0302 -0.03, " in path.read_text()
    with pytest.raises(datasheet.DatasheetError, match="line"):
        datasheet.sheet(NP, build)


def test_constraint_grids_must_agree(tmp_path):
    build = copy_build(tmp_path)
    path = build / "lib" / f"wuvote_{SLOW}.lib"

    def regrid(lines):
        start = next(number for number, line in enumerate(lines) if "timing_type : hold_falling;" in line)
        lines.insert(start + 2, '          index_1 ("0.02, 0.14, 0.5");')
        return lines
    edit_cell(path, NP, regrid)
    with pytest.raises(datasheet.DatasheetError, match="on different grids"):
        datasheet.sheet(NP, build)


def test_dynamic_data_arc_with_a_fall_raises(tmp_path):
    build = copy_build(tmp_path)

    def add_fall(lines):
        # the first timing related to B is its arc to Y; the table goes after timing_type
        index = next(number for number, line in enumerate(lines) if line.strip() == 'related_pin : "B";') + 3
        row = '"0.1, 0.1, 0.1, 0.1, 0.1"'
        table = ["        cell_fall (delay_template) {", f"          values ({', '.join([row] * 5)});", "        }"]
        return lines[:index] + table + lines[index:]
    edit_cell(build / "lib" / f"wuvote_{TYP}.lib", NP, add_fall)
    with pytest.raises(datasheet.DatasheetError, match="the B to Y timing at line \\d+ has a cell_fall"):
        datasheet.sheet(NP, build)


@pytest.mark.parametrize("corner, pin, key", [(SLOW, "A", "cell_rise"), (TYP, "CLK", "cell_fall")])
def test_missing_table_of_a_dynamic_arc_raises(tmp_path, corner, pin, key):
    build = copy_build(tmp_path)

    def drop_table(lines):
        start = next(number for number, line in enumerate(lines) if line.strip() == f'related_pin : "{pin}";'
                     and "combinational" in lines[number + 2])
        index = next(number for number in range(start, len(lines)) if key in lines[number])
        first, last = group_at(lines, index)
        return lines[:first] + lines[last + 1:]
    edit_cell(build / "lib" / f"wuvote_{corner}.lib", NP, drop_table)
    with pytest.raises(datasheet.DatasheetError, match=f"the {pin} to Y timing at line \\d+ has no {key}"):
        datasheet.sheet(NP, build)


def test_missing_fall_of_a_static_arc_raises(tmp_path):
    # a static cell shows no dash: a missing table fails
    build = copy_build(tmp_path)
    edit_cell(build / "lib" / f"wuvote_{TYP}.lib", CELL, drop("Y", "cell_fall (delay_template) {"))
    with pytest.raises(datasheet.DatasheetError, match="the A to Y timing at line \\d+ has no cell_fall"):
        datasheet.sheet(CELL, build)


def test_clock_pin_must_be_marked(tmp_path):
    build = copy_build(tmp_path)
    edit_cell(build / "lib" / f"wuvote_{TYP}.lib", NP, lambda lines: [line for line in lines
                                                                      if line.strip() != "clock : true;"])
    with pytest.raises(datasheet.DatasheetError, match=r"pin \(CLK\) at line \d+ is not marked clock : true"):
        datasheet.sheet(NP, build)


def test_negative_leakage_raises(tmp_path):
    build = copy_build(tmp_path)
    edit_cell(build / "lib" / f"wuvote_{SLOW}.lib", NP,
              lambda lines: [line.replace("value : 1100;", "value : -2727.14;") for line in lines])
    with pytest.raises(datasheet.DatasheetError, match="leakage_power of !A&!B&!C&CLK is negative"):
        datasheet.sheet(NP, build)


def reverse_leakage(lines):
    starts = [number for number, line in enumerate(lines) if line.strip() == "leakage_power () {"]
    groups = [lines[start:start + 4] for start in starts]
    return lines[:starts[0]] + [line for group in reversed(groups) for line in group] + lines[starts[-1] + 4:]


def test_leakage_picks_in_either_order(tmp_path):
    build = copy_build(tmp_path)
    for cell in (CELL, NP):
        for corner in (TYP, SLOW):
            edit_cell(build / "lib" / f"wuvote_{corner}.lib", cell, reverse_leakage)
    for folder in (CASES, build):
        leakage = section(datasheet.sheet(NP, folder), "Leakage")
        assert leakage["least state"][0]["typ (pW)"] == "80.0 (`!A&!B&!C&!CLK`)"
        assert leakage["greatest state"][0]["typ (pW)"] == "255.0 (`A&B&C&CLK`)"
        assert leakage["greatest state"][0]["slow (pW)"] == "1100.0 (`!A&!B&!C&CLK`)"
        assert datasheet.sheet(CELL, folder) == datasheet.sheet(CELL, CASES)


def test_leakage_tie_is_picked_in_either_order(tmp_path):
    build = copy_build(tmp_path)
    path = build / "lib" / f"wuvote_{TYP}.lib"
    # !A&!B&!C&!CLK, the least state, now ties with !A&!B&C&!CLK at 86 pW
    edit_cell(path, NP, lambda lines: [line.replace("value : 80;", "value : 86;") for line in lines])
    found = section(datasheet.sheet(NP, build), "Leakage")["least state"][0]["typ (pW)"]
    edit_cell(path, NP, reverse_leakage)
    assert section(datasheet.sheet(NP, build), "Leakage")["least state"][0]["typ (pW)"] == found
    assert found == "86.0 (`!A&!B&!C&!CLK`)"


def test_dynamic_command_line_writes_sheet(tmp_path):
    build = copy_build(tmp_path)
    layout = db.Layout()
    layout.dbu = 0.001
    layout.create_cell(NP).shapes(layout.layer(189, 4)).insert(db.Box(0, 0, 5280, 3780))
    (build / "gds").mkdir()
    layout.write(str(build / "gds" / f"{NP}.gds"))
    assert datasheet.main([NP, "--build", str(build)]) == 0
    assert (build / "doc" / "datasheets" / f"{NP}.md").read_text() == datasheet.sheet(NP, CASES)


def test_article():
    assert datasheet.article("static mirror majority-invert gate") == "a"
    assert datasheet.article("np-dynamic (NORA) majority gate") == "an"
    assert datasheet.article("inverting gate") == "an"
    assert datasheet.article("nand gate") == "a"


FILTER = "wv_filtw1_1"
FILTER_CASES = Path(__file__).parent / "cases" / "datasheet_filter"


def copy_filter_build(tmp_path):
    build = tmp_path / "build"
    shutil.copytree(FILTER_CASES, build)
    return build


@pytest.fixture
def filter_root(tmp_path):
    """A checkout holding the filter as drawn at d89e142 (0.3 um taps), with the generator source and
    limits of this one."""
    root = tmp_path / "root"
    (root / "cells").mkdir(parents=True)
    (root / "signoff").mkdir()
    shutil.copy(datasheet.ROOT / "cells" / f"{FILTER}.toml", root / "cells")
    shutil.copy(Path(__file__).parent / "cases" / "filtertaps" / f"{FILTER}.cdl", root / "cells")
    shutil.copy(datasheet.ROOT / "signoff" / "wuvote.limits.toml", root / "signoff")
    return root


def filter_sheet(root, build=FILTER_CASES, **options):
    return datasheet.sheet(FILTER, build, root=root, taps=Path(build) / "filter_taps.csv", **options)


def edit_widths(build, corner, change):
    path = build / "filters" / corner / f"{FILTER}.json"
    path.write_text(change(path.read_text()))


def test_filter_sheet_opens_with_its_operation(filter_root):
    text = filter_sheet(filter_root)
    assert text.startswith(f"# {FILTER}\n\n{FILTER} is a narrow transient filter of drive strength X1 with Y = A.")
    operation = text.split("## Operation\n\n", 1)[1].split("\n", 1)[0]
    assert operation.startswith("Y is the majority of A, D1 and D2, where D1 is A through the first tap")
    assert "Each tap is a chain of two inverters of N 0.64 um and P 0.94 um with 0.3 um channels." in operation
    assert ("every pulse of either sense up to at least 200 ps is rejected, and none longer than 500 ps, "
            "at every corner") in operation
    assert ("it never reaches Y. The rejected width holds for a pulse that begins after A has held its level for "
            "two taps' delay. Closer to a data edge, D2 still holds the old level, and a pulse back to it can reach "
            "Y although it is shorter.") in operation
    assert "{" not in operation
    assert text.index("## Operation") < text.index("## Rejected pulse width") < text.index("## Tap length")
    assert "the widths in build/filters and doc/filter_taps.csv" in text


def test_rejected_widths_keep_the_senses_apart(filter_root):
    widths = section(filter_sheet(filter_root), "Rejected pulse width")
    assert widths["high"][0] == {"pulse": "high", "typ (ps)": "251.5", "slow (ps)": "371.0"}
    assert widths["low"][0] == {"pulse": "low", "typ (ps)": "243.0", "slow (ps)": "389.5"}


def swap_senses(text):
    return text.replace('"high_ps"', '"other_ps"').replace('"low_ps"', '"high_ps"').replace('"other_ps"', '"low_ps"')


def test_rejected_widths_with_the_senses_swapped_in_either_corner_order(tmp_path, filter_root):
    build = copy_filter_build(tmp_path)
    for corner in (TYP, SLOW):
        edit_widths(build, corner, swap_senses)
    for corners in ((TYP, SLOW), (SLOW, TYP)):
        text = filter_sheet(filter_root, build, corners=corners)
        widths = section(text, "Rejected pulse width")
        assert (widths["high"][0]["typ (ps)"], widths["high"][0]["slow (ps)"]) == ("243.0", "389.5")
        assert (widths["low"][0]["typ (ps)"], widths["low"][0]["slow (ps)"]) == ("251.5", "371.0")
        assert ("The least rejected width, 243.0 ps (high pulse at typ), is 1.215 times the 200 ps minimum, "
                "and the 500 ps maximum is 1.284 times the greatest, 389.5 ps (high pulse at slow).") in text


def test_least_and_greatest_width_in_either_corner_order(filter_root):
    for corners in ((TYP, SLOW), (SLOW, TYP)):
        assert ("The least rejected width, 243.0 ps (low pulse at typ), is 1.215 times the 200 ps minimum, "
                "and the 500 ps maximum is 1.284 times the greatest, 389.5 ps (low pulse at slow)."
                ) in filter_sheet(filter_root, corners=corners)


def test_missing_width_file_fails(tmp_path, filter_root):
    build = copy_filter_build(tmp_path)
    (build / "filters" / SLOW / f"{FILTER}.json").unlink()
    with pytest.raises(datasheet.DatasheetError, match=f"no rejected widths at .*{SLOW}/{FILTER}.json"):
        filter_sheet(filter_root, build)


@pytest.mark.parametrize("change, message", [
    (lambda text: text[:-5], "is garbled"),
    (lambda text: "[1, 2]", "holds no object"),
    (lambda text: text.replace('"low_ps": 243.0', '"low_ps": "243.0"'), "low_ps is '243.0', not a width"),
    (lambda text: text.replace('"low_ps": 243.0', '"low_ps": NaN'), "low_ps is nan, not a width"),
    (lambda text: text.replace(', "high_ps": 251.5', ""), "high_ps is None, not a width"),
    (lambda text: text.replace('"extracted"', '"kit composition"'),
     "gives the netlist 'kit composition', not 'extracted'"),
    (lambda text: text.replace(TYP, SLOW), f"gives the corner '{SLOW}', not '{TYP}'"),
    (lambda text: text.replace(f'"name": "{FILTER}"', '"name": "wv_filtw2_1"'), "gives the name 'wv_filtw2_1'"),
    (lambda text: text.replace(', "deck": "filtw1.sp"', ""), "names no bench deck")])
def test_garbled_width_file_fails(tmp_path, filter_root, change, message):
    build = copy_filter_build(tmp_path)
    edit_widths(build, TYP, change)
    with pytest.raises(datasheet.DatasheetError, match=message):
        filter_sheet(filter_root, build)


def test_tap_rows_mark_the_chosen_and_the_schematic_point(filter_root):
    text = filter_sheet(filter_root)
    rows = section(text, "Tap length")
    assert list(rows) == ["0.29", "0.3", "0.31"]
    assert [row["point"] for row in rows["0.3"]] == ["schematic", ""]
    assert rows["0.3"][1]["N width (um)"] == "0.32"
    assert rows["0.31"][0]["point"] == "chosen"
    assert (rows["0.31"][0]["typ 1 fF high (ps)"], rows["0.31"][0]["slow 1 fF low (ps)"]) == ("249.6", "390.8")
    assert (rows["0.31"][0]["typ 100 fF low (ps)"], rows["0.31"][0]["slow 100 fF high (ps)"]) == ("275.3", "430.4")
    assert rows["0.31"][0]["tap input typ (fF)"] == "5.83"
    assert (rows["0.31"][0]["typ 1 fF high extracted (ps)"], rows["0.31"][0]["lower margin"]) == ("239.6", "1.197")
    assert rows["0.31"][0]["slow 100 fF high extracted (ps)"] == "417.5"
    assert "The cell uses the point marked schematic and not the chosen point of 0.31 um." in text
    assert "578.0" not in text


def edit_taps(build, change):
    path = build / "filter_taps.csv"
    path.write_text(change(path.read_text()))


def test_chosen_schematic_point_is_marked_both(tmp_path, filter_root):
    build = copy_filter_build(tmp_path)
    edit_taps(build, lambda text: text.replace("5.83,yes", "5.83,").replace("5.69,", "5.69,yes"))
    text = filter_sheet(filter_root, build)
    assert section(text, "Tap length")["0.3"][0]["point"] == "chosen, schematic"
    assert "The cell uses the chosen point." in text


def test_missing_tap_study_fails(tmp_path, filter_root):
    build = copy_filter_build(tmp_path)
    (build / "filter_taps.csv").unlink()
    with pytest.raises(datasheet.DatasheetError, match="no tap study at"):
        filter_sheet(filter_root, build)


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("5.83,yes", "5.83"), r"filter_taps.csv:4: the row does not have the 24 fields"),
    (lambda text: text.replace("249.6", "24x.6"), r"filter_taps.csv:4: typ_1ff_high_ps is '24x.6', not a number"),
    (lambda text: text.replace("5.69,", "5.69,yes"), "marks 2 rows of wv_filtw1_1 as chosen, expected one"),
    (lambda text: text.replace("5.83,yes", "5.83,"), "marks 0 rows of wv_filtw1_1 as chosen"),
    (lambda text: text.replace("5.83,yes", "5.83,no"), "chosen is 'no', not yes or empty"),
    (lambda text: text.replace("slow_100ff_low_ps", "slow_100ff_lo_ps"), "has no column slow_100ff_low_ps"),
    (lambda text: text.replace("wv_filtw1_1,", "wv_filtw3_1,"), "has no rows of wv_filtw1_1"),
    (lambda text: text.replace("wv_filtw1_1,0.3,0.64", "wv_filtw1_1,0.305,0.64"),
     "the taps of cells/wv_filtw1_1.cdl .* are not among the rows")])
def test_garbled_tap_study_fails(tmp_path, filter_root, change, message):
    build = copy_filter_build(tmp_path)
    edit_taps(build, change)
    with pytest.raises(datasheet.DatasheetError, match=message):
        filter_sheet(filter_root, build)


def test_cells_without_a_bench_read_no_filter_files(tmp_path):
    build = copy_build(tmp_path)
    assert not (build / "filters").exists()
    assert datasheet.sheet(CELL, build, taps=tmp_path / "none.csv") == datasheet.sheet(CELL, CASES)
