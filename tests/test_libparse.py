import os
from pathlib import Path

import pytest

from wuvote.characteriser.libparse import Group, LibertyError, parse, read

CASES = Path(__file__).parent / "cases" / "liberty"
KIT_LIB = (Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell"
           / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib")


@pytest.fixture(scope="module")
def kit():
    return read(KIT_LIB)


@pytest.fixture(scope="module")
def small():
    return read(CASES / "good.lib")


def test_kit_library_reads_whole(kit):
    assert kit.kind == "library" and kit.args == ["sg13g2_stdcell_typ_1p20V_25C"]
    assert kit.attrs["time_unit"] == "1ns"
    assert kit.attrs["date"] == "$Date: Tue Nov  4 21:19:14 2025 $"
    assert kit.complex["capacitive_load_unit"] == [["1", "pf"]]
    assert len(kit.find("cell")) == KIT_LIB.read_text().count("\n  cell (")


def test_kit_nand2_timing(kit):
    pin = kit.one("cell", "sg13g2_nand2_1").one("pin", "Y")
    assert pin.attrs["function"] == "!(A*B)"
    arcs = [timing for timing in pin.find("timing") if timing.attrs["related_pin"] == "A"]
    assert len(arcs) == 1
    assert arcs[0].attrs["timing_sense"] == "negative_unate"
    rise = arcs[0].one("cell_rise")
    assert rise.args == ["TIMING_DELAY_7x7ds1"]
    index_1, index_2, values = rise.table()
    assert len(index_1) == len(index_2) == 7
    assert [len(row) for row in values] == [7] * 7
    assert values[0][0] == 0.022718
    assert index_1[0] == 0.0186 and index_2[-1] == 0.3


def test_kit_every_table_reads(kit):
    count = 0
    groups = [kit]
    while groups:
        group = groups.pop()
        groups.extend(group.groups)
        if "values" in group.complex:
            group.table(kit)
            count += 1
    assert count == KIT_LIB.read_text().count("values (")


def test_kit_statetable_continuation(kit):
    table = kit.one("cell", "sg13g2_lgcp_1").one("statetable")
    assert table.args == ["CLK GATE", "int_GATE"]
    assert table.attrs["table"].split(",")[1].strip() == "L H : - : H"


def test_small_library(small):
    assert small.args == ["small"]
    assert small.attrs == {"delay_model": "table_lookup", "time_unit": "1ns"}
    assert small.complex["capacitive_load_unit"] == [["1", "pf"]]
    assert small.one("wire_load", "Zero").complex == {
        "fanout_length": [["1", "0.01"], ["5", "0.05"]]}
    cell = small.one("cell", "inv_small")
    assert cell.attrs == {"area": "3.6288"}
    assert [pin.args for pin in cell.find("pin")] == [["A"], ["Y"]]
    assert cell.one("pin", "A").complex == {"rise_capacitance_range": [["0.0019", "0.0021"]]}
    assert cell.one("pin", "A").attrs == {"direction": "input"}
    assert cell.one("statetable").attrs["table"] == ("L : - : H ,               "
                                                     "H : - : L ")
    template = small.one("lu_table_template", "delay_3x2")
    assert template.complex["index_1"] == [["0.01, 0.1, 1.0"]]
    assert template.numbers("index_2") == [0.001, 0.3]


def test_table_from_template(small):
    timing = small.one("cell", "inv_small").one("pin", "Y").one("timing")
    rise = timing.one("cell_rise")
    assert rise.table(small) == ([0.01, 0.1, 1.0], [0.001, 0.3],
                                 [[0.02, 0.5], [0.04, 0.6], [0.3, 1.2]])
    # the group's own index_1 wins over the template's
    fall = timing.one("cell_fall")
    assert fall.table(small) == ([0.02, 0.2, 2.0], [0.001, 0.3], [[1, 2], [3, 4], [5, 6]])
    with pytest.raises(LibertyError, match=r"no index_1 and no library was given "
                                           r"to look up template delay_3x2"):
        rise.table()


def test_one_names_what_is_missing_or_doubled(small):
    cell = small.one("cell", "inv_small")
    with pytest.raises(LibertyError, match=r"pin Z not found in cell \(inv_small\)"):
        cell.one("pin", "Z")
    with pytest.raises(LibertyError, match=r"pin appears 2 times in cell \(inv_small\)"):
        cell.one("pin")
    assert cell.find("pin", "Z") == []


@pytest.mark.parametrize("case, message", [
    ("truncated.lib", r"truncated\.lib, line 7: file ends inside pin \(A\) opened at line 5"),
    ("garbled.lib", r"garbled\.lib, line 3: cannot read '#%@!' in library \(small\)"),
    ("empty.lib", r"empty\.lib, line 1: file is empty"),
    ("no_semicolon.lib", r"no_semicolon\.lib, line 3: expected ';' after area : 3\.6288, "
                         r"found 'cell_footprint'"),
    ("unclosed_string.lib", r"unclosed_string\.lib, line 2: string is not closed"),
])
def test_broken_files(case, message):
    with pytest.raises(LibertyError, match=message):
        read(CASES / case)


@pytest.mark.parametrize("case, message", [
    ("bad_table.lib", r"cell_rise \(delay_3x2\) \(line 5\): values has 2 rows, "
                      r"index_1 has 3"),
    ("bad_number.lib", r"values of cell_rise \(delay_1x2\) \(line 5\): "
                       r"cannot read '0\.5x' as a number"),
])
def test_broken_tables(case, message):
    library = read(CASES / case)
    timing = library.one("cell", "inv_small").one("pin", "Y").one("timing")
    with pytest.raises(LibertyError, match=message):
        timing.one("cell_rise").table(library)


@pytest.mark.parametrize("text, message", [
    ("library (a) { }\n}\n", r"<text>, line 2: text after the end of library \(a\): '}'"),
    ("library (a) {\n  cell (b) {\n  }\n", r"line 4: file ends inside library \(a\)"),
    ("library (a) {\n  x : 1;\n  x : 2;\n}\n", r"line 3: x is given twice in library \(a\) "
                                               r"\(first at line 2\)"),
    ("library (a) {\n  index_1 (\"1\", \n}\n", r"line 3: expected a value after index_1 \("),
    ("library (a) {\n  cell (b)\n  area : 1;\n}\n", r"line 3: expected ';' or '\{' after "
                                                     r"cell \(b\), found 'area'"),
    ("library (a) {\n  cell : ;\n}\n", r"line 2: expected a value after cell :"),
    ("library (a) {\n  /* never closed\n}\n", r"line 2: comment '/\*' is never closed"),
    ("library (a) {\n  x : 1; \\ y : 2;\n}\n", r"line 2: a backslash that does not end"),
    ("/* only a comment */\n", r"line 2: file is empty"),
    ("cell (b) { }\n", r"line 1: expected a library group, found 'cell'"),
])
def test_broken_texts(text, message):
    with pytest.raises(LibertyError, match=message):
        parse(text)


def test_missing_file():
    with pytest.raises(LibertyError, match=r"nokit\.lib does not exist"):
        read(CASES / "nokit.lib")


def test_binary_file_is_garbled(tmp_path):
    path = tmp_path / "noise.lib"
    path.write_bytes(b"library (a) {\n\x00\xff\n}\n")
    with pytest.raises(LibertyError, match="garbled"):
        read(path)


def test_group_equality_ignores_line():
    first = parse("library (a) {\n  x : 1;\n}\n")
    second = parse("\n\nlibrary (a) { x : \"1\"; }")
    assert first == second == Group("library", ["a"], {"x": "1"}, {}, [])


def test_one_dimensional_and_scalar_tables():
    library = parse("""library (a) {
      power_lut_template (passive_3) {
        variable_1 : input_transition_time;
        index_1 ("0.1, 0.2, 0.4");
      }
      rise_power (passive_3) { values ("1, 2, 3"); }
      fall_power (passive_3) { values ("1, 2"); }
      cell_rise (scalar) { values ("0.5"); }
    }""")
    assert library.one("rise_power").table(library) == ([0.1, 0.2, 0.4], [], [[1, 2, 3]])
    assert library.one("cell_rise").table() == ([], [], [[0.5]])
    with pytest.raises(LibertyError, match=r"fall_power \(passive_3\) \(line 7\): a table "
                                           r"of 3 value\(s\) needs one row of 3, values "
                                           r"has rows of 2"):
        library.one("fall_power").table(library)
