import re
from pathlib import Path

import pytest

from wuvote import function, libparse, verilog
from wuvote.verilog import VerilogError, expression, module

CASES = Path(__file__).parent / "cases" / "characterise"
SPECIFY = re.compile(r"^\s*\((\w+) => (\w+)\) = \(([-\d.]+), ([-\d.]+)\);$")


@pytest.fixture(scope="module")
def cases():
    return libparse.read(CASES / "lib_verilog.lib")


def specify(text):
    return {(match[1], match[2]): (float(match[3]), float(match[4]))
            for match in map(SPECIFY.match, text.splitlines()) if match}


def table_delays(library, cell, point):
    i, j = point
    found = {}
    for timing in library.one("cell", cell).one("pin", "Y").find("timing"):
        rise = timing.one("cell_rise").table(library)[2][i][j]
        fall = timing.one("cell_fall").table(library)[2][i][j]
        found[(timing.attrs["related_pin"], "Y")] = (rise, fall)
    return found


def test_delays_at_default_point(cases):
    assert verilog.POINT == (2, 2)
    delays = specify(module(cases, "wv_test_nand2"))
    assert delays == {("A", "Y"): (0.122, 0.222), ("B", "Y"): (0.322, 0.422)}
    assert delays == table_delays(cases, "wv_test_nand2", verilog.POINT)


def test_delays_at_other_points(cases):
    # a grid of 4 slews by 5 loads shows a swapped index
    for point in ((1, 3), (3, 4), (0, 0)):
        assert specify(module(cases, "wv_test_nand2", point)) == table_delays(cases, "wv_test_nand2", point)
    assert specify(module(cases, "wv_test_nand2", (1, 3)))[("B", "Y")] == (0.313, 0.413)


def test_module_ports_and_function(cases):
    text = module(cases, "wv_test_nand2")
    assert "module wv_test_nand2 (Y, A, B);" in text
    assert "  output Y;" in text and "  input A;" in text and "  input B;" in text
    assert "  assign Y = ~(A & B);" in text
    assert text.index("specify") < text.index("endspecify") < text.index("endmodule")


def test_point_past_the_table_refused(cases):
    for point in ((5, 5), (4, 2), (2, 5)):
        with pytest.raises(VerilogError, match="no point"):
            module(cases, "wv_test_nand2", point)


def test_expression_operators():
    a, b, c = ("name", "A"), ("name", "B"), ("name", "C")
    assert expression(a) == "A"
    assert expression(("const", 0)) == "1'b0"
    assert expression(("const", 1)) == "1'b1"
    assert expression(("not", a)) == "~A"
    assert expression(("and", a, b)) == "(A & B)"
    assert expression(("or", a, b, c)) == "(A | B | C)"
    assert expression(("xor", a, ("not", b))) == "(A ^ ~B)"


def test_expression_of_parsed_functions():
    assert expression(function.parse("!(A&B | B&C | C&A)").tree) == "~((A & B) | (B & C) | (C & A))"
    assert expression(function.parse("!((A1|A2)&B1)").tree) == "~((A1 | A2) & B1)"
    assert expression(function.parse("A^B^1").tree) == "(A ^ B ^ 1'b1)"
    assert expression(function.parse("!0").tree) == "~1'b0"


def test_output_without_function_refused(cases):
    with pytest.raises(VerilogError, match="no function"):
        module(cases, "wv_test_nofunction")


def test_cell_without_timing_refused(cases):
    with pytest.raises(VerilogError, match="no timing"):
        module(cases, "wv_test_notiming")


def test_function_of_unknown_pin_refused(cases):
    with pytest.raises(VerilogError, match="C"):
        module(cases, "wv_test_stranger")


def test_cell_not_in_library_refused(cases):
    with pytest.raises(libparse.LibertyError):
        module(cases, "wv_test_missing")
