import re
from pathlib import Path

import pytest

from wuvote.characteriser import function
from wuvote.characteriser import libparse
from wuvote.characteriser import verilog
from wuvote.characteriser.verilog import VerilogError, expression, module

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


# dynamic cells

def dynamic_library(hold_type="hold_falling"):
    from wuvote.characteriser.decks import Corner
    from wuvote.characteriser.liberty import library
    slews, loads = [0.02, 0.05, 0.14, 0.38, 1.0], [0.001, 0.003, 0.01, 0.03, 0.1]

    def grid(offset):
        return [[offset + 0.01 * i + 0.001 * j for j in range(5)] for i in range(5)]

    def caps(value):
        return {"rise_capacitance": value, "fall_capacitance": value, "rise_range": [value, value],
                "fall_range": [value, value]}

    data = {"pin": "A", "output": "Y", "sense": "positive_unate", "states": 1, "cell_rise": grid(0.2),
            "rise_transition": grid(0.1), "rise_power": grid(0.004), "fall_power": grid(-0.001)}
    clock = {"pin": "CLK", "output": "Y", "sense": "positive_unate", "states": 1, "cell_rise": grid(0.3),
             "cell_fall": grid(0.15), "rise_transition": grid(0.1), "fall_transition": grid(0.05),
             "rise_power": grid(0.01), "fall_power": grid(0.01)}
    result = {"cell": "wv_test_np", "corner": "typ_1p20V_25C", "slews": slews, "loads": loads,
              "inputs": ["A", "CLK"], "functions": {"Y": "CLK&A"}, "precharge": "!CLK",
              "arcs": [data, clock], "pins": {"A": caps(0.002), "CLK": caps(0.005)},
              "leakage": [{"when": "", "state": {}, "power": 100.0}],
              "constraints": {"data_slews": [0.02, 0.14, 1.0], "clock_slews": [0.02, 0.14, 1.0],
                              "pins": {"A": {"setup": [[-0.05 + 0.01 * i + 0.001 * j for j in range(3)]
                                                       for i in range(3)],
                                             "hold": [[-0.1 - 0.01 * i - 0.001 * j for j in range(3)]
                                                      for i in range(3)]}}}}
    text = library(Corner("typ_1p20V_25C", "tt", 1.2, 25.0), [result], {"wv_test_np": 10.0})
    return libparse.parse(text.replace("hold_falling", hold_type), "dynamic")


def test_dynamic_cell_specify():
    text = module(dynamic_library(), "wv_test_np")
    assert "    (A => Y) = 0.2220;" in text
    assert "    (CLK => Y) = (0.3220, 0.1720);" in text
    assert "    $setup(negedge A, posedge CLK, -0.0390);" in text
    assert "    $hold(negedge CLK, posedge A, -0.1110);" in text
    assert "  assign Y = (CLK & A);" in text


def test_unknown_timing_type_refused():
    with pytest.raises(VerilogError, match="recovery_rising timing"):
        module(dynamic_library("recovery_rising"), "wv_test_np")
