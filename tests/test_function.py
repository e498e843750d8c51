import itertools
import os
from pathlib import Path

import pytest

from wuvote.characteriser import function
from wuvote.characteriser import libparse
from wuvote.characteriser.function import FunctionError, parse, sensitising, unateness, when

KIT_LIB = (Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell"
           / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib")
MAJ3I = "!(A&B | B&C | C&A)"


def truth_table(function, inputs):
    return [function.evaluate(dict(zip(inputs, bits)))
            for bits in itertools.product((0, 1), repeat=len(inputs))]


@pytest.mark.parametrize("text, inputs, table", [
    (MAJ3I, ["A", "B", "C"], [1, 1, 1, 0, 1, 0, 0, 0]),
    ("!(A*B)", ["A", "B"], [1, 1, 1, 0]),
    ("(A1+A2)", ["A1", "A2"], [0, 1, 1, 1]),
    ("!((A1|A2)&B1)", ["A1", "A2", "B1"], [1, 1, 1, 0, 1, 0, 1, 0]),
    ("A^B", ["A", "B"], [0, 1, 1, 0]),
    ("!(A^B)", ["A", "B"], [1, 0, 0, 1]),
    ("CLK * int_GATE", ["CLK", "int_GATE"], [0, 0, 0, 1]),
    ("!!A", ["A"], [0, 1]),
    ("0", [], [0]),
    ("1", [], [1]),
])
def test_truth_tables(text, inputs, table):
    function = parse(text)
    assert function.inputs == inputs
    assert truth_table(function, inputs) == table
    assert str(function) == text


@pytest.mark.parametrize("text, same", [
    ("A|B&C", "A|(B&C)"),     # and binds tighter than or
    ("A^B&C", "A^(B&C)"),     # and binds tighter than xor
    ("A|B^C", "A|(B^C)"),     # xor binds tighter than or
    ("!A&B", "(!A)&B"),       # not binds tightest
])
def test_precedence(text, same):
    inputs = ["A", "B", "C"]
    assert truth_table(parse(text), inputs) == truth_table(parse(same), inputs)


def test_inputs_in_order_of_first_appearance():
    mux = parse("(A0*(!S0*!S1))+(A1*(S0*!S1))")
    assert mux.inputs == ["A0", "S0", "S1", "A1"]


def test_majority_invert_on_a():
    assert sensitising(parse(MAJ3I), "A", ["A", "B", "C"]) == [
        {"B": 0, "C": 1}, {"B": 1, "C": 0}]
    assert unateness(MAJ3I, "A", ["A", "B", "C"]) == "negative_unate"
    # the order of inputs sets the order of the states and of their keys
    states = sensitising(MAJ3I, "A", ["C", "B", "A"])
    assert states == [{"C": 0, "B": 1}, {"C": 1, "B": 0}]
    assert [list(state) for state in states] == [["C", "B"], ["C", "B"]]
    assert [when(state) for state in states] == ["!C&B", "C&!B"]


def test_nand2():
    nand = parse("!(A*B)")
    assert sensitising(nand, "A", ["A", "B"]) == [{"B": 1}]
    assert sensitising(nand, "B", ["A", "B"]) == [{"A": 1}]
    assert unateness(nand, "B", ["A", "B"]) == "negative_unate"
    assert unateness("(A1+A2)", "A2", ["A1", "A2"]) == "positive_unate"


def test_xor2_is_non_unate():
    assert unateness("A^B", "A", ["A", "B"]) == "non_unate"
    assert sensitising("A^B", "A", ["A", "B"]) == [{"B": 0}, {"B": 1}]


def test_extra_input_is_a_free_side_input():
    assert sensitising("!A", "A", ["A", "B"]) == [{"B": 0}, {"B": 1}]
    assert sensitising("!A", "A", ["A"]) == [{}]


def test_when():
    assert when({"B": 1, "C": 0}) == "B&!C"
    assert when({"C": 0, "B": 1}) == "!C&B"
    assert when({}) == ""
    with pytest.raises(FunctionError, match=r"B=2 is not 0 or 1"):
        when({"B": 2})
    with pytest.raises(FunctionError, match=r"'B C' is not a pin name"):
        when({"B C": 1})


def test_pin_not_in_function():
    with pytest.raises(FunctionError, match=r"pin D is not an input of '!\(A\*B\)'"):
        sensitising("!(A*B)", "D", ["A", "B", "D"])
    with pytest.raises(FunctionError, match=r"pin D is not an input of '!\(A\*B\)'"):
        unateness("!(A*B)", "D", ["A", "B", "D"])


def test_pin_that_never_changes_the_output():
    redundant = "A&B | A&!B"
    assert sensitising(redundant, "B", ["A", "B"]) == []
    with pytest.raises(FunctionError, match=r"pin B never changes the output of 'A&B \| A&!B'"):
        unateness(redundant, "B", ["A", "B"])


def test_inputs_must_cover_the_function():
    with pytest.raises(FunctionError, match=r"uses C, not among the inputs \['A', 'B'\]"):
        sensitising(MAJ3I, "A", ["A", "B"])
    with pytest.raises(FunctionError, match=r"pin A is not among the inputs"):
        sensitising(MAJ3I, "A", ["B", "C"])
    with pytest.raises(FunctionError, match=r"input B is listed twice"):
        sensitising(MAJ3I, "A", ["A", "B", "B", "C"])


def test_evaluate_refuses_missing_and_bad_values():
    nand = parse("!(A*B)")
    with pytest.raises(FunctionError, match=r"no value given for B of '!\(A\*B\)'"):
        nand.evaluate({"A": 1})
    with pytest.raises(FunctionError, match=r"A=2 for '!\(A\*B\)' is not 0 or 1"):
        nand.evaluate({"A": 2, "B": 1})


@pytest.mark.parametrize("text, message", [
    ("", r"function '': empty expression"),
    ("   ", r"function '   ': empty expression"),
    ("A B", r"function 'A B': 'B' at column 3 follows an operand with no operator"),
    ("A (B)", r"'\(' at column 3 follows an operand with no operator"),
    ("A'", r"function 'A'': cannot read character \"'\" at column 2"),
    ("A$B", r"cannot read character '\$' at column 2"),
    ("(A&B", r"function '\(A&B': '\(' at column 1 is never closed"),
    ("((A&B)", r"'\(' at column 1 is never closed"),
    ("A&B)", r"function 'A&B\)': '\)' at column 4 closes no '\('"),
    ("A&", r"function 'A&': expression ends where an operand is needed"),
    ("|A", r"function '\|A': expected an operand, found '\|' at column 1"),
    ("A&|B", r"expected an operand, found '\|' at column 3"),
    ("!", r"function '!': expression ends where an operand is needed"),
    ("()", r"expected an operand, found '\)' at column 2"),
    ("2", r"constant 2 at column 1 is not 0 or 1"),
    ("(" * 101 + "A" + ")" * 101, r"nested more than 100 deep"),
])
def test_malformed_text(text, message):
    with pytest.raises(FunctionError, match=message):
        parse(text)


def test_kit_functions_and_timing_senses():
    """Every function of the kit reads, and agrees with the kit's timing_sense on every
    combinational arc that has no when condition."""
    library = libparse.read(KIT_LIB)
    checked = 0
    for cell in library.find("cell"):
        inputs = [pin.args[0] for pin in cell.find("pin")
                  if pin.attrs.get("direction") == "input"]
        for pin in cell.find("pin"):
            if "function" not in pin.attrs:
                continue
            function = parse(pin.attrs["function"])
            if not set(function.inputs) <= set(inputs):
                continue  # a sequential cell, whose function names an internal state
            for timing in pin.find("timing"):
                if (timing.attrs.get("timing_type") != "combinational"
                        or "when" in timing.attrs):
                    continue
                sense = unateness(function, timing.attrs["related_pin"], inputs)
                assert sense == timing.attrs["timing_sense"], (cell.args, pin.args)
                checked += 1
    assert checked > 100


@pytest.mark.parametrize("text, clock", [("!CLK", "CLK"), (" ! CLK ", "CLK"), ("", "")])
def test_precharge_clock(text, clock):
    assert function.precharge_clock(text, ["A", "CLK"]) == clock


@pytest.mark.parametrize("text", ["CLK", "!D", "!CLK&A", "!"])
def test_other_precharge_conditions_refused(text):
    with pytest.raises(function.FunctionError, match="precharge"):
        function.precharge_clock(text, ["A", "CLK"])


@pytest.mark.parametrize("text, level", [("CLK&(A&B | B&C | C&A)", 0), ("!(CLK&A)", 1), ("CLK&A | B", None)])
def test_precharged_level(text, level):
    assert function.precharged_level(text, "CLK") == level
