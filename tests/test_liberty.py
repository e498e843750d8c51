import copy

import pytest

from wuvote.characteriser import libparse
from wuvote.characteriser.decks import Corner
from wuvote.characteriser.liberty import ENERGIES, TABLES, LibertyWriteError, check_grid, figure, library

TYPICAL = Corner("typ_1p20V_25C", "tt", 1.2, 25.0)
SLEWS = [0.02, 0.05, 0.14, 0.38, 1.0]
LOADS = [0.001, 0.003, 0.01, 0.03, 0.1]
AREAS = {"wv_test_nand2": 9.0720, "wv_test_inv": 5.4432}


def grid_table(offset):
    # more digits than the writer keeps, and a different value at every point
    return [[offset + 0.0123456789 * (i + 1) + 0.000987654321 * (j + 1) for j in range(len(LOADS))]
            for i in range(len(SLEWS))]


def arc(pin, output, sense, number):
    found = {"pin": pin, "output": output, "sense": sense, "states": 1}
    for k, key in enumerate(TABLES + ENERGIES):
        found[key] = grid_table(number + 0.1 * k)
    return found


def pin_caps(rise, fall):
    return {"rise_capacitance": rise, "fall_capacitance": fall,
            "rise_range": [rise * 0.9, rise * 1.1], "fall_range": [fall * 0.9, fall * 1.1]}


def nand2():
    return {"cell": "wv_test_nand2", "corner": TYPICAL.name, "vdd": 1.2, "temp": 25.0, "netlist": "nand2.spice",
            "slews": list(SLEWS), "loads": list(LOADS), "inputs": ["A", "B"], "functions": {"Y": "!(A&B)"},
            "arcs": [arc("A", "Y", "negative_unate", 1), arc("B", "Y", "negative_unate", 2)],
            "pins": {"A": pin_caps(0.00231234567, 0.00245678912), "B": pin_caps(0.0025, 0.0026)},
            "leakage": [{"when": "!A&!B", "state": {"A": 0, "B": 0}, "power": 101.234567},
                        {"when": "!A&B", "state": {"A": 0, "B": 1}, "power": 202.5},
                        {"when": "A&!B", "state": {"A": 1, "B": 0}, "power": 303.25},
                        {"when": "A&B", "state": {"A": 1, "B": 1}, "power": 404.125}]}


def inverter():
    return {"cell": "wv_test_inv", "corner": TYPICAL.name, "vdd": 1.2, "temp": 25.0, "netlist": "inv.spice",
            "slews": list(SLEWS), "loads": list(LOADS), "inputs": ["A"], "functions": {"Y": "!A"},
            "arcs": [arc("A", "Y", "negative_unate", 3)],
            "pins": {"A": pin_caps(0.0021, 0.0022)},
            "leakage": [{"when": "!A", "state": {"A": 0}, "power": 55.5},
                        {"when": "A", "state": {"A": 1}, "power": 77.75}]}


def sig6(value):
    return float(f"{value:.6g}")


def written(results, areas=AREAS):
    return libparse.parse(library(TYPICAL, results, areas), "written")


def related(groups, pin):
    found = [group for group in groups if group.attrs["related_pin"] == pin]
    assert len(found) == 1
    return found[0]


def test_tables_read_back():
    results = [nand2(), inverter()]
    top = written(results)
    assert top.args == ["wuvote_typ_1p20V_25C"]
    for result in results:
        output = top.one("cell", result["cell"]).one("pin", "Y")
        assert output.attrs["function"] == result["functions"]["Y"]
        for source in result["arcs"]:
            timing = related(output.find("timing"), source["pin"])
            power = related(output.find("internal_power"), source["pin"])
            assert timing.attrs["timing_sense"] == source["sense"]
            for key in TABLES + ENERGIES:
                group = (timing if key in TABLES else power).one(key)
                slews, loads, values = group.table(top)
                assert slews == SLEWS and loads == LOADS
                assert values == [[sig6(value) for value in row] for row in source[key]]


def test_leakage_and_area_read_back():
    results = [nand2(), inverter()]
    top = written(results)
    for result in results:
        cell = top.one("cell", result["cell"])
        assert float(cell.attrs["area"]) == AREAS[result["cell"]]
        groups = cell.find("leakage_power")
        assert [group.attrs["when"] for group in groups] == [state["when"] for state in result["leakage"]]
        assert [float(group.attrs["value"]) for group in groups] == \
            [sig6(state["power"]) for state in result["leakage"]]


def test_pin_capacitance_read_back():
    result = nand2()
    pin = written([result]).one("cell", "wv_test_nand2").one("pin", "A")
    assert pin.attrs["direction"] == "input"
    assert float(pin.attrs["rise_capacitance"]) == sig6(result["pins"]["A"]["rise_capacitance"])
    assert float(pin.attrs["fall_capacitance"]) == sig6(result["pins"]["A"]["fall_capacitance"])
    assert [float(value) for value in pin.complex["rise_capacitance_range"][0]] == \
        [sig6(value) for value in result["pins"]["A"]["rise_range"]]


def test_mean_leakage_either_order():
    for powers in ((20.0, 60.0), (60.0, 20.0)):
        result = inverter()
        for state, power in zip(result["leakage"], powers):
            state["power"] = power
        cell = written([result]).one("cell", "wv_test_inv")
        assert float(cell.attrs["cell_leakage_power"]) == 40.0


def test_mean_capacitance_either_order():
    for rise, fall in ((0.002, 0.004), (0.004, 0.002)):
        result = inverter()
        result["pins"]["A"] = pin_caps(rise, fall)
        pin = written([result]).one("cell", "wv_test_inv").one("pin", "A")
        assert float(pin.attrs["capacitance"]) == 0.003


def test_limits_are_the_grid_ends():
    cell = written([inverter()]).one("cell", "wv_test_inv")
    assert float(cell.one("pin", "A").attrs["max_transition"]) == 1.0
    assert float(cell.one("pin", "Y").attrs["max_capacitance"]) == 0.1


def test_two_grids_refused():
    other = inverter()
    other["loads"] = [0.001, 0.003, 0.01, 0.03, 0.2]
    with pytest.raises(LibertyWriteError, match="another grid"):
        check_grid([nand2(), other])
    with pytest.raises(LibertyWriteError, match="another grid"):
        library(TYPICAL, [other, nand2()], AREAS)
    other = inverter()
    other["slews"] = [0.02, 0.05, 0.14, 0.38, 2.0]
    with pytest.raises(LibertyWriteError, match="another grid"):
        library(TYPICAL, [nand2(), other], AREAS)


def test_table_of_another_shape_refused():
    result = inverter()
    result["arcs"][0]["fall_power"] = result["arcs"][0]["fall_power"][:4]
    with pytest.raises(LibertyWriteError, match="fall_power"):
        check_grid([result])


def test_table_with_none_refused():
    for key in ("cell_fall", "rise_power"):
        result = nand2()
        result["arcs"][1][key][3][1] = None
        with pytest.raises(LibertyWriteError):
            library(TYPICAL, [result], AREAS)
    with pytest.raises(LibertyWriteError):
        figure(None)


def test_other_corner_refused():
    result = inverter()
    result["corner"] = "slow_1p08V_125C"
    with pytest.raises(LibertyWriteError, match="slow_1p08V_125C"):
        library(TYPICAL, [nand2(), result], AREAS)


def test_cell_without_area_refused():
    areas = {"wv_test_nand2": AREAS["wv_test_nand2"]}
    with pytest.raises(LibertyWriteError, match="wv_test_inv"):
        library(TYPICAL, [nand2(), inverter()], areas)


def test_results_left_unchanged():
    results = [nand2(), inverter()]
    before = copy.deepcopy(results)
    library(TYPICAL, results, AREAS)
    assert results == before


def test_cell_without_leakage_or_capacitance_refused():
    result = inverter()
    result["leakage"] = []
    with pytest.raises(LibertyWriteError, match="no leakage state"):
        library(TYPICAL, [result], AREAS)
    result = nand2()
    del result["pins"]["B"]
    with pytest.raises(LibertyWriteError, match="no capacitance for input B"):
        library(TYPICAL, [result], AREAS)


def test_figure_that_is_not_finite_refused():
    result = inverter()
    result["arcs"][0]["cell_rise"][0][0] = float("nan")
    with pytest.raises(LibertyWriteError, match="nan"):
        library(TYPICAL, [result], AREAS)
    with pytest.raises(LibertyWriteError, match="no cell"):
        check_grid([])


# dynamic cells

def constraint_rows(offset):
    return [[offset + 0.01 * i - 0.003 * j for j in range(3)] for i in range(3)]


def dynamic():
    result = nand2()
    result.update(cell="wv_test_np", inputs=["A", "B", "CLK"], functions={"Y": "CLK&A&B"}, precharge="!CLK")
    result["pins"]["CLK"] = pin_caps(0.005, 0.0051)
    evaluate = []
    for pin, number in (("A", 1), ("B", 2)):
        found = arc(pin, "Y", "positive_unate", number)
        del found["cell_fall"], found["fall_transition"]
        evaluate.append(found)
    result["arcs"] = evaluate + [arc("CLK", "Y", "positive_unate", 4)]
    result["constraints"] = {"cell": "wv_test_np", "corner": TYPICAL.name, "clock": "CLK",
                             "data_slews": [0.02, 0.14, 1.0], "clock_slews": [0.02, 0.14, 1.0],
                             "pins": {"A": {"setup": constraint_rows(-0.05), "hold": constraint_rows(-0.1)},
                                      "B": {"setup": constraint_rows(0.02), "hold": constraint_rows(-0.2)}}}
    return result


def test_dynamic_cell_reads_back():
    lib = written([dynamic()], {"wv_test_np": 10.0})
    cell = lib.one("cell", "wv_test_np")
    assert cell.one("pin", "CLK").attrs["clock"] == "true"
    assert "clock" not in cell.one("pin", "A").attrs
    timing = related(cell.one("pin", "Y").find("timing"), "A")
    assert timing.find("cell_fall") == [] and timing.find("fall_transition") == []
    assert timing.one("cell_rise").table(lib)[2][0][0] == pytest.approx(sig6(grid_table(1)[0][0]))
    checks = {group.attrs["timing_type"]: group for group in cell.one("pin", "B").find("timing")}
    assert set(checks) == {"setup_rising", "hold_falling"}
    assert all(group.attrs["related_pin"] == "CLK" for group in checks.values())
    index_1, index_2, values = checks["setup_rising"].one("fall_constraint").table(lib)
    assert index_1 == [0.02, 0.14, 1.0] and index_2 == [0.02, 0.14, 1.0]
    assert values[2][1] == pytest.approx(0.02 + 0.02 - 0.003)
    assert checks["hold_falling"].one("rise_constraint").table(lib)[2][0][2] == pytest.approx(-0.2 - 0.006)
    assert checks["setup_rising"].find("rise_constraint") == []


def test_static_library_has_no_constraint_template():
    assert "constraint_template" not in library(TYPICAL, [nand2()], AREAS)


@pytest.mark.parametrize("keep", ["setup", "hold"])
def test_data_pin_without_setup_and_hold_refused(keep):
    result = dynamic()
    result["constraints"]["pins"]["A"] = {keep: constraint_rows(0.0)}
    with pytest.raises(LibertyWriteError, match="no setup and hold of A to CLK"):
        library(TYPICAL, [result], {"wv_test_np": 10.0})


def test_arc_without_delay_table_refused():
    result = dynamic()
    del result["arcs"][0]["cell_rise"], result["arcs"][0]["rise_transition"]
    with pytest.raises(LibertyWriteError, match="A has no delay table"):
        library(TYPICAL, [result], {"wv_test_np": 10.0})


def test_constraints_on_two_grids_refused():
    first, second = dynamic(), dynamic()
    second["cell"] = "wv_test_np2"
    second["constraints"]["data_slews"] = [0.02, 0.14, 0.38]
    with pytest.raises(LibertyWriteError, match="two grids"):
        library(TYPICAL, [first, second], {"wv_test_np": 10.0, "wv_test_np2": 10.0})


@pytest.mark.parametrize("data, clock", [([0.02, 0.14, 1.0], [0.05, 0.38, 1.0]), ([0.05, 0.38, 1.0], [0.02, 0.14, 1.0])])
def test_constraint_axes_follow_their_pins(data, clock):
    result = dynamic()
    result["constraints"].update(data_slews=data, clock_slews=clock)
    # a figure that names its own data and clock slew
    rows = [[1000 * d + c for c in clock] for d in data]
    result["constraints"]["pins"]["A"]["setup"] = rows
    lib = written([result], {"wv_test_np": 10.0})
    template = lib.one("lu_table_template", "constraint_template")
    timing = next(group for group in lib.one("cell", "wv_test_np").one("pin", "A").find("timing")
                  if group.attrs["timing_type"] == "setup_rising")
    index_1, index_2, values = timing.one("fall_constraint").table(lib)
    axes = {template.attrs["variable_1"]: index_1, template.attrs["variable_2"]: index_2}
    assert axes == {"constrained_pin_transition": data, "related_pin_transition": clock}
    for n, first in enumerate(index_1):
        for m, second in enumerate(index_2):
            at = {template.attrs["variable_1"]: first, template.attrs["variable_2"]: second}
            assert values[n][m] == pytest.approx(1000 * at["constrained_pin_transition"] + at["related_pin_transition"])
