import copy
import itertools
import json
from pathlib import Path

import pytest

from wuvote.studies import comparison
from wuvote.characteriser import function
from wuvote.characteriser.decks import CharacteriseError
from wuvote.studies.comparison import ComparisonError, Row, composition_netlist, figures, read_periods

CASES = Path(__file__).parent / "cases" / "comparison"
TYP, SLOW = "typ_1p20V_25C", "slow_1p08V_125C"
NP_FUNCTION = "CLK&(A&B | B&C | C&A)"

# port order of the kit's extracted netlists, and each gate's function
KIT_PORTS = {"sg13g2_o21ai_1": "Y A1 A2 B1 VDD VSS", "sg13g2_nand2_1": "Y A B VDD VSS",
             "sg13g2_and2_1": "X A B VDD VSS"}
KIT_FUNCTIONS = {"sg13g2_o21ai_1": ("Y", "!((A1|A2)&B1)"), "sg13g2_nand2_1": ("Y", "!(A&B)"),
                 "sg13g2_and2_1": ("X", "A&B"), "sg13g2_dlygate4sd1_1": ("X", "A"), "sg13g2_dlygate4sd3_1": ("X", "A")}
# the delay gates of the filter compositions
DELAY_PORTS = {"sg13g2_dlygate4sd1_1": "X A VDD VSS", "sg13g2_dlygate4sd3_1": "X A VDD VSS"}
FILTERS = ("filtw1", "filtw2", "filtw1_sd3")


def grid(scale):
    # a different value at every point, so a swapped index shows
    return [[scale * (10 * (i + 1) + (j + 1)) for j in range(5)] for i in range(5)]


def result(powers):
    arcs = []
    for number, pin in enumerate(("A", "B", "C"), start=1):
        arcs.append({"pin": pin, "output": "Y", "sense": "negative_unate", "states": 2,
                     "cell_rise": grid(0.001 * number), "cell_fall": grid(0.002 * number),
                     "rise_transition": grid(0.003), "fall_transition": grid(0.004),
                     "rise_power": grid(0.0001 * number), "fall_power": grid(0.0003 * number)})
    leakage = [{"when": function.when(state), "state": state, "power": power}
               for state, power in zip(({"A": 0}, {"A": 1}, {"A": 1}), powers)]
    return {"cell": "wv_test_maj3i", "corner": TYP, "inputs": ["A", "B", "C"], "precharge": "",
            "functions": {"Y": "!(A&B | B&C | C&A)"}, "arcs": arcs, "leakage": leakage}


def dynamic_result(precharge="!CLK"):
    """A characterisation shaped as the characteriser writes it for the np-dynamic majority."""
    arcs = []
    for number, pin in enumerate(("A", "B", "C"), start=1):
        arcs.append({"pin": pin, "output": "Y", "sense": "positive_unate", "states": 2,
                     "cell_rise": grid(0.001 * number), "rise_transition": grid(0.003),
                     "rise_power": grid(0.0002 * number), "fall_power": grid(-0.0001)})
    arcs.append({"pin": "CLK", "output": "Y", "sense": "positive_unate", "states": 4,
                 "cell_rise": grid(0.0015), "cell_fall": grid(0.0005),
                 "rise_transition": grid(0.003), "fall_transition": grid(0.002),
                 "rise_power": grid(0.0004), "fall_power": grid(0.0006)})
    states = [dict(zip(("A", "B", "C", "CLK"), bits)) for bits in itertools.product((0, 1), repeat=4)]
    leakage = [{"when": function.when(state), "state": state, "power": 100.0 + 10 * number}
               for number, state in enumerate(states)]
    return {"cell": "wv_test_np", "corner": TYP, "inputs": ["A", "B", "C", "CLK"], "precharge": precharge,
            "functions": {"Y": NP_FUNCTION}, "arcs": arcs, "leakage": leakage}


def write_extracted(build, ports=None, skip=()):
    folder = build / "extracted"
    folder.mkdir(parents=True, exist_ok=True)
    for cell, order in {**KIT_PORTS, **(ports or {})}.items():
        if cell in skip:
            continue
        (folder / f"{cell}.spice").write_text(f"* {cell}, extracted by Magic\n.subckt {cell} {order}\n"
                                              f"X0 {order.split()[0]} VSS VSS VSS sg13_lv_nmos w=0.74u l=0.13u\n"
                                              ".ends\n")


def instances(path):
    found = []
    for line in path.read_text().splitlines():
        words = line.split()
        if words and words[0].lower().startswith("x"):
            found.append((words[-1], words[1:-1]))
    return found


def test_figures_at_the_point():
    row = figures(result((10.0, 20.0, 60.0)), point=(1, 3))
    # cell_rise of A at slew 1, load 3 is 0.001 * 24 ns
    assert row["arcs"]["A"] == pytest.approx((24.0, 48.0))
    assert row["arcs"]["C"] == pytest.approx((72.0, 144.0))
    assert row["energy"]["B"] == pytest.approx((0.0002 * 24 * 1000, 0.0006 * 24 * 1000))


def test_figures_at_the_default_point():
    assert comparison.POINT == (2, 2)
    row = figures(result((10.0, 20.0, 60.0)))
    assert row["arcs"]["B"] == pytest.approx((66.0, 132.0))


def test_figures_mean_leakage_either_order():
    for powers in ((10.0, 20.0, 60.0), (60.0, 20.0, 10.0)):
        assert figures(result(powers))["leakage"] == pytest.approx(30.0)


def test_composition_of_the_clocked_majority(tmp_path):
    write_extracted(tmp_path)
    target = composition_netlist("maj3clk", tmp_path)
    assert target.ports == ["Y", "A", "B", "C", "CLK", "VDD", "VSS"]
    assert target.functions == {"Y": NP_FUNCTION}
    lines = target.netlist.read_text().splitlines()
    # nand2 serves twice and is included once
    assert [line for line in lines if line.startswith(".include")] == [
        f".include '{(tmp_path / 'extracted' / f'{cell}.spice').resolve()}'"
        for cell in ("sg13g2_o21ai_1", "sg13g2_nand2_1", "sg13g2_and2_1")]
    assert instances(target.netlist) == [("sg13g2_o21ai_1", ["carry", "A", "B", "C", "VDD", "VSS"]),
                                         ("sg13g2_nand2_1", ["both", "A", "B", "VDD", "VSS"]),
                                         ("sg13g2_nand2_1", ["majority", "carry", "both", "VDD", "VSS"]),
                                         ("sg13g2_and2_1", ["Y", "majority", "CLK", "VDD", "VSS"])]


def test_composition_netlist_wires_the_gates(tmp_path):
    write_extracted(tmp_path)
    target = composition_netlist("maj3i", tmp_path)
    path = tmp_path / "characterise" / "comparison" / "kit_maj3i.spice"
    assert target.netlist == path
    assert target.name == "kit_maj3i"
    assert target.ports == ["Y", "A", "B", "C", "VDD", "VSS"]
    assert target.inputs == ["A", "B", "C"]
    assert target.functions == {"Y": "!(A&B | B&C | C&A)"}
    lines = path.read_text().splitlines()
    assert ".subckt kit_maj3i Y A B C VDD VSS" in lines
    assert lines[-1] == ".ends"
    for cell in KIT_PORTS:
        assert f".include '{(tmp_path / 'extracted' / f'{cell}.spice').resolve()}'" in lines
    assert instances(path) == [("sg13g2_o21ai_1", ["carry", "A", "B", "C", "VDD", "VSS"]),
                               ("sg13g2_nand2_1", ["both", "A", "B", "VDD", "VSS"]),
                               ("sg13g2_and2_1", ["Y", "carry", "both", "VDD", "VSS"])]


def test_composition_follows_the_netlist_port_order(tmp_path):
    write_extracted(tmp_path, {"sg13g2_o21ai_1": "VSS B1 A2 Y VDD A1"})
    composition_netlist("maj3i", tmp_path)
    found = instances(tmp_path / "characterise" / "comparison" / "kit_maj3i.spice")
    assert found[0] == ("sg13g2_o21ai_1", ["VSS", "C", "B", "carry", "VDD", "A"])


@pytest.mark.parametrize("name", sorted(comparison.COMPOSITIONS))
def test_composition_computes_its_function(tmp_path, name):
    write_extracted(tmp_path, DELAY_PORTS)
    target = composition_netlist(name, tmp_path)
    gates = instances(target.netlist)
    expected = function.parse(target.functions["Y"])
    for bits in itertools.product((0, 1), repeat=len(target.inputs)):
        nets = dict(zip(target.inputs, bits))
        for cell, nodes in gates:
            output, text = KIT_FUNCTIONS[cell]
            ports = dict(zip({**KIT_PORTS, **DELAY_PORTS}[cell].split(), nodes))
            values = {port: nets[net] for port, net in ports.items() if port not in (output, "VDD", "VSS")}
            nets[ports[output]] = function.parse(text).evaluate(values)
        assert nets["Y"] == expected.evaluate(dict(zip(target.inputs, bits)))


@pytest.mark.parametrize("name, delay, chain", [
    ("filtw1", "sg13g2_dlygate4sd1_1", ["A", "T1", "D1", "T2", "D2"]),
    ("filtw2", "sg13g2_dlygate4sd3_1", ["A", "T1", "D1", "T2", "D2"]),
    ("filtw1_sd3", "sg13g2_dlygate4sd3_1", ["A", "D1", "D2"])])
def test_filter_composition_wires_the_taps_in_order(tmp_path, name, delay, chain):
    write_extracted(tmp_path, DELAY_PORTS)
    target = composition_netlist(name, tmp_path, tmp_path / "filters")
    assert target.netlist == tmp_path / "filters" / f"kit_{name}.spice"
    assert target.ports == ["Y", "A", "VDD", "VSS"] and target.functions == {"Y": "A"}
    lines = target.netlist.read_text().splitlines()
    assert f".subckt kit_{name} Y A VDD VSS" in lines
    assert [line for line in lines if line.startswith(".include")] == [
        f".include '{(tmp_path / 'extracted' / f'{cell}.spice').resolve()}'"
        for cell in (delay, "sg13g2_o21ai_1", "sg13g2_nand2_1")]
    taps = [(delay, [output, source, "VDD", "VSS"]) for source, output in zip(chain, chain[1:])]
    assert instances(target.netlist) == taps + [("sg13g2_o21ai_1", ["carry", "A", "D1", "D2", "VDD", "VSS"]),
                                                ("sg13g2_nand2_1", ["both", "A", "D1", "VDD", "VSS"]),
                                                ("sg13g2_nand2_1", ["Y", "carry", "both", "VDD", "VSS"])]


@pytest.mark.parametrize("name", FILTERS)
def test_filter_composition_votes_a_and_its_taps(tmp_path, name):
    write_extracted(tmp_path, DELAY_PORTS)
    gates = [gate for gate in instances(composition_netlist(name, tmp_path).netlist) if gate[0] not in DELAY_PORTS]
    # the taps are cut, so D1 and D2 are free
    for a, d1, d2 in itertools.product((0, 1), repeat=3):
        nets = {"A": a, "D1": d1, "D2": d2}
        for cell, nodes in gates:
            output, text = KIT_FUNCTIONS[cell]
            ports = dict(zip(KIT_PORTS[cell].split(), nodes))
            nets[ports[output]] = function.parse(text).evaluate(
                {port: nets[net] for port, net in ports.items() if port not in (output, "VDD", "VSS")})
        assert nets["Y"] == int(a + d1 + d2 >= 2)


def test_composition_of_a_filter_source():
    source = {"comparison": "filtw1", "kit_composition": ["sg13g2_dlygate4sd1_1"] * 4
              + ["sg13g2_o21ai_1", "sg13g2_nand2_1", "sg13g2_nand2_1"]}
    assert comparison.composition_of("wv_filtw1_1", source) == "filtw1"
    assert comparison.set_aside("filtw1") == ["filtw1_sd3"] and comparison.set_aside("filtw2") == []
    with pytest.raises(ComparisonError, match="filtw2 wires"):
        comparison.composition_of("wv_filtw1_1", {**source, "comparison": "filtw2"})
    # a composition set aside is never the one a cell is compared with
    with pytest.raises(ComparisonError, match="names no known comparison"):
        comparison.composition_of("wv_filtw1_1", {**source, "comparison": "filtw1_sd3"})


def test_unmapped_port_refused(tmp_path):
    write_extracted(tmp_path, {"sg13g2_nand2_1": "Y A B C VDD VSS"})
    with pytest.raises(ComparisonError, match="port C"):
        composition_netlist("maj3i", tmp_path)


def test_missing_extracted_netlist_refused(tmp_path):
    write_extracted(tmp_path, skip=("sg13g2_and2_1",))
    with pytest.raises(CharacteriseError, match="sg13g2_and2_1"):
        composition_netlist("maj3i", tmp_path)
    assert not (tmp_path / "characterise" / "comparison" / "kit_maj3i.spice").exists()


def test_netlist_without_the_subckt_refused(tmp_path):
    write_extracted(tmp_path)
    (tmp_path / "extracted" / "sg13g2_nand2_1.spice").write_text("* empty\n")
    with pytest.raises(CharacteriseError, match="sg13g2_nand2_1"):
        composition_netlist("maj3i", tmp_path)


def table_rows(text):
    return [line for line in text.splitlines() if line.startswith("| ") and not line.startswith("| corner")]


def test_markdown_rows():
    found = figures(result((10.0, 20.0, 60.0)))
    text = comparison.markdown([Row(TYP, "wv_test_maj3i", found, 12.3456)])
    # a static cell spends one data edge per cycle: (0.0001 + 0.0003) * 33 * 1000 / 2 * n, averaged over n = 1, 2, 3
    assert table_rows(text) == ["| typ_1p20V_25C | wv_test_maj3i | 33.0 / 66.0 | 66.0 / 132.0 | 99.0 / 198.0 | - | "
                                "13.20 | - | 13.20 | 30.0 | 12.35 | - |"]
    assert "can only raise" not in text and "min_period_ps" not in text and "A dynamic cell" not in text
    assert "One data transition per cycle means that in every clock cycle exactly one data input rises or falls " \
           "once." in " ".join(text.split())


def test_dynamic_data_arcs_have_no_fall():
    found = figures(dynamic_result())
    assert found["clock"] == "CLK" and found["precharged"] == 0
    assert found["arcs"]["A"] == pytest.approx((33.0, None))
    assert found["arcs"]["C"][1] is None
    assert found["arcs"]["CLK"] == pytest.approx((49.5, 16.5))
    assert found["leakage"] == pytest.approx(175.0)


def test_dynamic_markdown_rows():
    rows = [Row(TYP, "wv_test_np", figures(dynamic_result()), 19.9584, 303.25, "np_period"),
            Row(TYP, "kit", figures(kit_result("maj3clk", TYP), clock="CLK"), 30.0)]
    text = comparison.markdown(rows)
    # data edges of A, B and C are (0.0002 * n - 0.0001) * 33 * 1000 / 2 for n = 1, 2, 3: 1.65, 4.95 and 8.25,
    # and CLK's rise plus fall is (0.0004 + 0.0006) * 33 * 1000; the composition's CLK pair stays out of its cycle
    assert table_rows(text) == [
        "| typ_1p20V_25C | wv_test_np | 33.0 / - | 66.0 / - | 99.0 / - | 49.5 / 16.5 | 4.95 | 33.00 | 37.95 | "
        "175.0 | 19.96 | 303.2 |",
        "| typ_1p20V_25C | kit | 33.0 / 66.0 | 66.0 / 132.0 | 99.0 / 198.0 | 16.5 / 23.1 | 13.20 | 39.60 | 13.20 | "
        "30.0 | 30.00 | - |"]
    words = " ".join(text.split())
    assert "The data inputs of wv_test_np can only raise Y during evaluate" in words
    assert "row np_period (wv_test_np) of the specification" in words
    assert "A dynamic cell (wv_test_np) is precharged while CLK is low" in words
    assert "Its energy per cycle is therefore the rise_power plus fall_power of CLK" in words


def cycle_figure(found):
    (line,) = table_rows(comparison.markdown([Row(TYP, "wv_test_np", found, 20.0)]))
    return line.split(" | ")[6:9]


def test_dynamic_energy_per_cycle_adds_the_clock_pair_and_one_data_edge():
    found = figures(dynamic_result())
    assert found["energy"]["CLK"] == pytest.approx((13.2, 19.8))
    assert cycle_figure(found) == ["4.95", "33.00", "37.95"]
    # the CLK and data shares swapped, the CLK part dropped, and the data part dropped all print otherwise
    edge, clock_pair = 4.95, 33.0
    for wrong in (2 * edge + clock_pair / 2, edge, clock_pair, edge + clock_pair / 2):
        assert f"{wrong:.2f}" != "37.95"


@pytest.mark.parametrize("rise, fall, expected", [(0.0004, 0.0010, "51.15"), (0.0010, 0.0004, "51.15"),
                                                  (0.0001, 0.0001, "11.55")])
def test_dynamic_energy_per_cycle_follows_the_clock(rise, fall, expected):
    found = dynamic_result()
    found["arcs"][3]["rise_power"] = grid(rise)
    found["arcs"][3]["fall_power"] = grid(fall)
    # 4.95 fJ of data plus (rise + fall) * 33 * 1000
    assert cycle_figure(figures(found))[2] == expected


def test_dynamic_energy_per_cycle_follows_the_data():
    found = dynamic_result()
    for arc in found["arcs"][:3]:
        arc["rise_power"] = grid(0.0003)
        arc["fall_power"] = grid(0.0001)
    # one data edge is (0.0003 + 0.0001) * 33 * 1000 / 2 = 6.6 fJ, beside 33 fJ of CLK
    assert cycle_figure(figures(found)) == ["6.60", "33.00", "39.60"]


def test_static_energy_per_cycle_leaves_out_a_clock_pair():
    found = figures(kit_result("maj3clk", TYP), clock="CLK")
    assert comparison.energies(found) == pytest.approx((13.2, 39.6, 13.2))
    found["precharged"] = 0
    assert comparison.energies(found) == pytest.approx((13.2, 39.6, 52.8))


def test_grid_point_finds_the_printed_point():
    found = result((10.0, 20.0, 60.0))
    found.update(slews=list(comparison.SLEWS), loads=list(comparison.LOADS))
    assert comparison.grid_point(found) == (2, 2)
    found.update(slews=[0.14], loads=[0.01])
    assert comparison.grid_point(found) == (0, 0)
    assert comparison.grid_point({**found, "slews": [0.05, 0.14]}) == (1, 0)


@pytest.mark.parametrize("slews, loads, message", [([0.05], [0.01], "at 0.14 ns"), ([0.14], [0.03], "at 10 fF"),
                                                   ([0.14, 0.14], [0.01], "at 0.14 ns"), ([0.14], None, "has no loads"),
                                                   (["0.14"], [0.01], "at 0.14 ns")])
def test_grid_point_off_the_grid_refused(slews, loads, message):
    found = {**result((10.0, 20.0, 60.0)), "slews": slews, "loads": loads}
    if loads is None:
        del found["loads"]
    with pytest.raises(ComparisonError, match=message):
        comparison.grid_point(found)


def test_static_arc_without_a_fall_refused():
    found = result((10.0, 20.0, 60.0))
    del found["arcs"][1]["cell_fall"]
    with pytest.raises(ComparisonError, match="arc B has no cell_fall"):
        figures(found)


def test_dynamic_clock_arc_without_a_fall_refused():
    found = dynamic_result()
    del found["arcs"][3]["cell_fall"]
    with pytest.raises(ComparisonError, match="arc CLK has no cell_fall"):
        figures(found)


def test_dynamic_data_arc_without_a_rise_refused():
    found = dynamic_result()
    del found["arcs"][0]["cell_rise"]
    with pytest.raises(ComparisonError, match="arc A has no cell_rise"):
        figures(found)


def test_dynamic_data_arc_with_a_fall_refused():
    found = dynamic_result()
    found["arcs"][2]["cell_fall"] = grid(0.001)
    with pytest.raises(ComparisonError, match="arc C has a cell_fall"):
        figures(found)


def test_bad_precharge_refused():
    with pytest.raises(ComparisonError, match="precharge 'CLK'"):
        figures(dynamic_result(precharge="CLK"))


@pytest.mark.parametrize("value", [None, "0.1", float("nan"), True])
def test_garbled_table_value_refused(value):
    found = dynamic_result()
    found["arcs"][1]["cell_rise"][2][2] = value
    with pytest.raises(ComparisonError, match="arc B cell_rise at grid point"):
        figures(found)


def test_short_table_refused():
    found = result((10.0, 20.0, 60.0))
    found["arcs"][0]["rise_power"] = found["arcs"][0]["rise_power"][:2]
    with pytest.raises(ComparisonError, match="arc A rise_power has no value at grid point"):
        figures(found)


def test_input_without_an_arc_refused():
    found = dynamic_result()
    del found["arcs"][3]
    with pytest.raises(ComparisonError, match="has no arc of CLK"):
        figures(found)


def test_negative_leakage_refused():
    found = dynamic_result()
    found["leakage"][5]["power"] = -2727.1
    with pytest.raises(ComparisonError, match="leakage of !A&B&!C&CLK is negative"):
        figures(found)


def test_no_leakage_refused():
    found = result((10.0, 20.0, 60.0))
    found["leakage"] = []
    with pytest.raises(ComparisonError, match="no leakage state"):
        figures(found)


def test_garbled_characterisation_file_refused(tmp_path):
    path = tmp_path / "wv_test_np.json"
    path.write_text(json.dumps(dynamic_result())[:-40])
    with pytest.raises(ComparisonError, match="cannot be read"):
        comparison.read_result(path)
    with pytest.raises(ComparisonError, match="no characterisation"):
        comparison.read_result(tmp_path / "missing.json")


def test_periods_read_at_each_corner():
    for corners in ((TYP, SLOW), (SLOW, TYP)):
        assert read_periods(CASES / "values.csv", "np_period", corners) == {TYP: 303.2, SLOW: 417.9}


def test_periods_missing_corner_refused():
    with pytest.raises(ComparisonError, match=f"no np_period at {SLOW} \\(np_period is given at {TYP}\\)"):
        read_periods(CASES / "values_no_corner.csv", "np_period", (TYP, SLOW))


def test_periods_missing_figure_refused():
    with pytest.raises(ComparisonError, match=f"line 2: np_period at {TYP} has no value"):
        read_periods(CASES / "values_no_figure.csv", "np_period", (TYP, SLOW))


def test_periods_missing_row_refused():
    with pytest.raises(ComparisonError, match=f"no np_retention at {TYP} \\(np_retention is given at no corner\\)"):
        read_periods(CASES / "values.csv", "np_retention", (TYP, SLOW))


def test_periods_garbled_file_refused():
    with pytest.raises(ComparisonError, match="line 3: 2 fields, not 5"):
        read_periods(CASES / "values_garbled.csv", "np_period", (TYP, SLOW))


def test_periods_missing_file_refused(tmp_path):
    with pytest.raises(ComparisonError, match="run signoff sim signoff/wuvote.toml npperiod"):
        read_periods(tmp_path / "values.csv", "np_period", (TYP, SLOW))


@pytest.mark.parametrize("old, new, message", [
    ("row,where,value,unit,netlist", "row,value,where,unit,netlist", "header is not"),
    ("303.2,ps", "3o3.2,ps", "is '3o3.2', not a number"),
    ("303.2,ps", "-303.2,ps", "is -303.2, not a period"),
    ("303.2,ps", "inf,ps", "is inf, not a period"),
    ("303.2,ps", "0.3032,ns", "is in 'ns', not ps"),
    ("303.2,ps,layout", "303.2,ps,schematic", "simulated on the schematic netlist"),
    (f"np_cases,{SLOW}", f"np_period,{TYP}", f"np_period at {TYP} is given twice"),
])
def test_periods_bad_entry_refused(tmp_path, old, new, message):
    text = (CASES / "values.csv").read_text()
    assert old in text
    path = tmp_path / "values.csv"
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(ComparisonError, match=message):
        read_periods(path, "np_period", (TYP, SLOW))


def test_periods_binary_file_refused(tmp_path):
    path = tmp_path / "values.csv"
    path.write_bytes(b"row,where,value,unit,netlist\n\0\0\0")
    with pytest.raises(ComparisonError, match="garbled"):
        read_periods(path, "np_period", (TYP, SLOW))


def kit_result(name, corner, slews=comparison.SLEWS, loads=comparison.LOADS):
    """A composition's characterisation on a grid of the characteriser's slews and loads."""
    spec = comparison.COMPOSITIONS[name]
    found = copy.deepcopy(result((10.0, 20.0, 60.0)))
    found.update(cell=f"kit_{name}", corner=corner, inputs=list(spec["inputs"]), functions={"Y": spec["function"]},
                 slews=list(slews), loads=list(loads))
    if "CLK" in spec["inputs"]:
        found["arcs"].append({**found["arcs"][0], "pin": "CLK", "cell_rise": grid(0.0005), "cell_fall": grid(0.0007),
                              "rise_power": grid(0.0006), "fall_power": grid(0.0006)})
    rows = [comparison.SLEWS.index(slew) for slew in slews]
    columns = [comparison.LOADS.index(load) for load in loads]
    for arc in found["arcs"]:
        for key, table in arc.items():
            if isinstance(table, list):
                arc[key] = [[table[i][j] for j in columns] for i in rows]
    return found


@pytest.fixture
def project(tmp_path, monkeypatch):
    """A root with the source of wv_test_np, and a build with its characterisation, LEF and the kit netlists.
    The composition's characterisation is replaced, so ngspice never runs."""
    root, build = tmp_path / "root", tmp_path / "build"
    (root / "cells").mkdir(parents=True)
    (root / "cells" / "wv_test_np.toml").write_text(
        'cell = "wv_test_np"\nfunction = "CLK&(A&B | B&C | C&A)"\ninputs = ["A", "B", "C", "CLK"]\n'
        'outputs = ["Y"]\nprecharge = "!CLK"\ncomparison = "maj3clk"\nkit_composition = '
        '["sg13g2_o21ai_1", "sg13g2_nand2_1", "sg13g2_nand2_1", "sg13g2_and2_1"]\n')
    (build / "lef").mkdir(parents=True)
    (build / "lef" / "wv_test_np.lef").write_text(
        "VERSION 5.8 ;\nMACRO wv_test_np\n  SIZE 5.28 BY 3.78 ;\nEND wv_test_np\nEND LIBRARY\n")
    for corner in (TYP, SLOW):
        (build / "characterise" / corner).mkdir(parents=True)
        (build / "characterise" / corner / "wv_test_np.json").write_text(
            json.dumps({**dynamic_result(), "corner": corner, "slews": list(comparison.SLEWS),
                        "loads": list(comparison.LOADS)}))
    write_extracted(build)
    simulated = []

    def characterise(studies, jobs):
        simulated.extend(studies)
        return [kit_result(target.name[4:], corner.name, slews, loads) for target, corner, _, slews, loads in studies]

    monkeypatch.setattr(comparison, "ROOT", root)
    monkeypatch.setattr(comparison, "characterise", characterise)
    monkeypatch.setitem(comparison.PERIOD_ROWS, "wv_test_np", "np_period")
    return build, simulated


def test_command_line_reads_the_period(project, capsys):
    build, simulated = project
    periods = build / "signoff" / "wuvote.sim.npperiod" / "spec" / "values.csv"
    periods.parent.mkdir(parents=True)
    periods.write_text((CASES / "values.csv").read_text())
    assert comparison.main(["wv_test_np", "--build", str(build), "--jobs", "1"]) == 0
    # the composition is simulated at the printed point only
    assert [(target.name, corner.name, slews, loads) for target, corner, _, slews, loads in simulated] == [
        ("kit_maj3clk", TYP, (0.14,), (0.01,)), ("kit_maj3clk", SLOW, (0.14,), (0.01,))]
    text = (build / "doc" / "comparison.md").read_text()
    assert text == capsys.readouterr().out
    rows = table_rows(text)
    assert [row.split(" | ")[:2] for row in rows] == [
        [f"| {TYP}", "wv_test_np"], [f"| {TYP}", "sg13g2_o21ai_1 + sg13g2_nand2_1 + sg13g2_nand2_1 + sg13g2_and2_1"],
        [f"| {SLOW}", "wv_test_np"], [f"| {SLOW}", "sg13g2_o21ai_1 + sg13g2_nand2_1 + sg13g2_nand2_1 + sg13g2_and2_1"]]
    assert [row.split(" | ")[-1] for row in rows] == ["303.2 |", "- |", "417.9 |", "- |"]
    assert [row.split(" | ")[6:9] for row in rows] == [["4.95", "33.00", "37.95"], ["13.20", "39.60", "13.20"]] * 2
    assert "row np_period (wv_test_np) of the specification" in " ".join(text.split())


def test_command_line_takes_the_period_file(project):
    build, _ = project
    assert comparison.main(["wv_test_np", "--build", str(build), "--periods", str(CASES / "values.csv")]) == 0


@pytest.mark.parametrize("name", ["values_no_corner.csv", "values_no_figure.csv", "values_garbled.csv", "absent.csv"])
def test_command_line_without_a_good_period_fails_before_simulating(project, capsys, name):
    build, simulated = project
    assert comparison.main(["wv_test_np", "--build", str(build), "--periods", str(CASES / name)]) == 1
    error = capsys.readouterr().err
    assert error.startswith("comparison: ") and error.count("\n") == 1
    assert simulated == []
    assert not (build / "doc").exists()


def test_command_line_without_a_period_row_fails(project, monkeypatch, capsys):
    build, simulated = project
    monkeypatch.delitem(comparison.PERIOD_ROWS, "wv_test_np")
    assert comparison.main(["wv_test_np", "--build", str(build), "--periods", str(CASES / "values.csv")]) == 1
    assert "no specification row gives its clock period" in capsys.readouterr().err
    assert simulated == []


FILTER_SOURCE = ('cell = "wv_test_filt"\nfunction = "A"\ninputs = ["A"]\noutputs = ["Y"]\ncomparison = "filtw1"\n'
                 'kit_composition = ["sg13g2_dlygate4sd1_1", "sg13g2_dlygate4sd1_1", "sg13g2_dlygate4sd1_1", '
                 '"sg13g2_dlygate4sd1_1", "sg13g2_o21ai_1", "sg13g2_nand2_1", "sg13g2_nand2_1"]\nbench = "filtw1"\n')


def filter_result(cell="wv_test_filt", corner=TYP, slews=comparison.SLEWS, loads=comparison.LOADS):
    """A one-input filter's characterisation on a grid of the characteriser's slews and loads."""
    rows = [comparison.SLEWS.index(slew) for slew in slews]
    columns = [comparison.LOADS.index(load) for load in loads]

    def table(scale):
        full = grid(scale)
        return [[full[i][j] for j in columns] for i in rows]

    arcs = [{"pin": "A", "output": "Y", "sense": "positive_unate", "states": 1,
             "cell_rise": table(0.003), "cell_fall": table(0.004), "rise_transition": table(0.003),
             "fall_transition": table(0.004), "rise_power": table(0.0002), "fall_power": table(0.0004)}]
    leakage = [{"when": "!A", "state": {"A": 0}, "power": 40.0}, {"when": "A", "state": {"A": 1}, "power": 60.0}]
    return {"cell": cell, "corner": corner, "inputs": ["A"], "precharge": "", "functions": {"Y": "A"},
            "arcs": arcs, "leakage": leakage, "slews": list(slews), "loads": list(loads)}


def width_file(build, corner, name, high, low, netlist="extracted", changes=None):
    path = build / "filters" / corner / f"{name}.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps({"name": name, "cell": "wv_test_filt", "corner": corner, "netlist": netlist,
                                "deck": "filtw1.sp", "high_ps": high, "low_ps": low, **(changes or {})}))
    return path


def filter_rows(build, corner=TYP):
    found = figures(filter_result())
    own = comparison.read_widths(build, corner, "wv_test_filt", "extracted", "wv_test_filt")
    kit = comparison.read_widths(build, corner, "kit_filtw1", "kit composition", "wv_test_filt")
    return [Row(corner, "wv_test_filt", found, 12.5, widths=own), Row(corner, "kit", found, 40.0, widths=kit)]


def filter_table(text):
    return text.split("## Transient filters", 1)[1]


@pytest.mark.parametrize("high, low", [(231.0, 262.0), (262.0, 231.0)])
def test_filter_table_keeps_the_senses_apart(tmp_path, high, low):
    width_file(tmp_path, TYP, "wv_test_filt", high, low)
    width_file(tmp_path, TYP, "kit_filtw1", low + 100, high + 100, "kit composition")
    text = comparison.markdown(filter_rows(tmp_path))
    # A rises in 0.003 * 33 ns and falls in 0.004 * 33 ns, and an edge costs (0.0002 + 0.0004) * 33 * 1000 / 2 fJ
    assert table_rows(filter_table(text)) == [
        f"| typ_1p20V_25C | wv_test_filt | 99.0 / 132.0 | {high:.1f} / {low:.1f} | 9.90 | 50.0 | 12.50 |",
        f"| typ_1p20V_25C | kit | 99.0 / 132.0 | {low + 100:.1f} / {high + 100:.1f} | 9.90 | 50.0 | 40.00 |"]
    assert "| corner | cell | delay A rise/fall (ps) | rejected high/low pulse (ps) | energy per A edge (fJ) | " \
           "leakage (pW) | area (um2) |" in text
    # the voters' table stays as it was, and holds no filter
    assert all(len(line.split(" | ")) == 12 for line in table_rows(text.split("## Transient filters")[0]))


def test_filter_rows_leave_the_voter_table(tmp_path):
    width_file(tmp_path, TYP, "wv_test_filt", 231.0, 262.0)
    width_file(tmp_path, TYP, "kit_filtw1", 377.0, 291.0, "kit composition")
    voter = Row(TYP, "wv_test_maj3i", figures(result((10.0, 20.0, 60.0))), 12.3456)
    text = comparison.markdown([voter] + filter_rows(tmp_path))
    assert text.startswith(comparison.markdown([voter]))
    assert "`benches/filtw1.sp`" in filter_table(text)


def test_filter_table_refuses_a_second_input(tmp_path):
    width_file(tmp_path, TYP, "wv_test_filt", 231.0, 262.0)
    width_file(tmp_path, TYP, "kit_filtw1", 377.0, 291.0, "kit composition")
    rows = filter_rows(tmp_path)
    rows[0].found = figures(result((10.0, 20.0, 60.0)))
    with pytest.raises(ComparisonError, match="a filter has the one input A, not A, B, C"):
        comparison.markdown(rows)


def test_missing_width_file_refused(tmp_path):
    with pytest.raises(ComparisonError, match="no rejected widths at .*run python -m wuvote.studies.filterwidth "
                                              "wv_test_filt"):
        comparison.read_widths(tmp_path, TYP, "wv_test_filt", "extracted", "wv_test_filt")


@pytest.mark.parametrize("changes, message", [
    ({"high_ps": None}, "high_ps is None, not a width"),
    ({"low_ps": "229.5"}, "low_ps is '229.5', not a width"),
    ({"low_ps": float("nan")}, "low_ps is nan, not a width"),
    ({"high_ps": -230.5}, "high_ps is -230.5, not a width"),
    ({"high_ps": True}, "high_ps is True, not a width"),
    ({"corner": SLOW}, f"gives the corner '{SLOW}', not '{TYP}'"),
    ({"name": "kit_filtw1"}, "gives the name 'kit_filtw1', not 'wv_test_filt'"),
    ({"netlist": "schematic"}, "gives the netlist 'schematic', not 'extracted'"),
    ({"deck": ""}, "names no bench deck"),
])
def test_bad_width_file_refused(tmp_path, changes, message):
    width_file(tmp_path, TYP, "wv_test_filt", 230.5, 229.5, changes=changes)
    with pytest.raises(ComparisonError, match=message):
        comparison.read_widths(tmp_path, TYP, "wv_test_filt", "extracted", "wv_test_filt")


@pytest.mark.parametrize("text", ['{"name": "wv_test_filt", "high_ps": 23', "[230.5, 229.5]", ""])
def test_garbled_width_file_refused(tmp_path, text):
    path = width_file(tmp_path, TYP, "wv_test_filt", 230.5, 229.5)
    path.write_text(text)
    with pytest.raises(ComparisonError, match="is garbled"):
        comparison.read_widths(tmp_path, TYP, "wv_test_filt", "extracted", "wv_test_filt")


def test_binary_width_file_refused(tmp_path):
    path = width_file(tmp_path, TYP, "wv_test_filt", 230.5, 229.5)
    path.write_bytes(b'{"name": "\0\0"}')
    with pytest.raises(ComparisonError, match="is garbled"):
        comparison.read_widths(tmp_path, TYP, "wv_test_filt", "extracted", "wv_test_filt")


def test_width_limit_of_the_specification():
    assert comparison.width_limit("filtw1") == ("filter_w1_max", 500.0)
    assert comparison.width_limit("filtw2") == ("filter_w2_max", 1200.0)


@pytest.mark.parametrize("rows, message", [
    ("", "gives 0 rows with a max of filtw1.width_ps"),
    ('[[spec]]\nname = "a"\nfigure = "filtw1.width_ps"\nmax = 500\nunit = "ps"\n'
     '[[spec]]\nname = "b"\nfigure = "filtw1.width_ps"\nmax = 400\nunit = "ps"\n', "gives 2 rows"),
    ('[[spec]]\nname = "a"\nfigure = "filtw1.width_ps"\nmax = 0.5\nunit = "ns"\n', "is in 'ns', not ps"),
    ('[[spec]]\nname = "a"\nfigure = "filtw1.width_ps"\nmax = ', "is garbled"),
])
def test_bad_width_limit_refused(tmp_path, rows, message):
    path = tmp_path / "limits.toml"
    path.write_text('[[spec]]\nname = "filter_w1_min"\nfigure = "filtw1.width_ps"\nmin = 200\nunit = "ps"\n' + rows)
    with pytest.raises(ComparisonError, match=message):
        comparison.width_limit("filtw1", path)


def aside(widths, taken):
    return comparison.SetAside("filtw1_sd3", "wv_filtw1_1", "filtw1",
                               {corner: comparison.Widths(*pair, "filtw1.sp") for corner, pair in widths.items()},
                               {corner: comparison.Widths(*pair, "filtw1.sp") for corner, pair in taken.items()},
                               "filter_w1_max", 500.0)


@pytest.mark.parametrize("slow", [(688.3, 451.6), (451.6, 688.3)])
def test_set_aside_composition_over_the_limit_in_either_sense(slow):
    text = comparison.aside_text(aside({TYP: (433.4, 461.0), SLOW: slow}, {TYP: (276.9, 371.4), SLOW: (459.2, 480.5)}))
    assert text == ("The composition of wv_filtw1_1 takes two sg13g2_dlygate4sd1_1 per tap. With one "
                    "sg13g2_dlygate4sd3_1 per tap (kit_filtw1_sd3), high and low pulses are rejected up to 433.4 and "
                    f"461.0 ps at {TYP}, and up to {slow[0]:.1f} and {slow[1]:.1f} ps at {SLOW}. That is more than "
                    f"the 500 ps that row filter_w1_max allows at {SLOW}, so that composition is set aside.")


@pytest.mark.parametrize("taken", [(459.2, 600.5), (600.5, 459.2)])
def test_composition_taken_over_the_limit_is_named(taken):
    text = comparison.aside_text(aside({TYP: (433.4, 461.0), SLOW: (688.3, 751.6)}, {TYP: (276.9, 371.4), SLOW: taken}))
    assert text.endswith(f"so that composition is set aside. The composition taken exceeds it too, rejecting "
                         f"up to {taken[0]:.1f} and {taken[1]:.1f} ps at {SLOW}.")


def test_set_aside_composition_within_the_limit():
    text = comparison.aside_text(aside({TYP: (433.4, 461.0), SLOW: (499.9, 480.0)}, {TYP: (276.9, 371.4)}))
    assert text.endswith("That is within the 500 ps of row filter_w1_max at every corner.")
    assert "set aside." not in text and "exceeds it too" not in text


@pytest.fixture
def filter_project(tmp_path, monkeypatch):
    """A root with the source of one filter, and a build with its characterisation, LEF, kit netlists and
    rejected widths. The composition's characterisation is replaced, so ngspice never runs."""
    root, build = tmp_path / "root", tmp_path / "build"
    (root / "cells").mkdir(parents=True)
    (root / "cells" / "wv_test_filt.toml").write_text(FILTER_SOURCE)
    (build / "lef").mkdir(parents=True)
    (build / "lef" / "wv_test_filt.lef").write_text(
        "VERSION 5.8 ;\nMACRO wv_test_filt\n  SIZE 5.76 BY 3.78 ;\nEND wv_test_filt\nEND LIBRARY\n")
    for corner, widths in ((TYP, (230.5, 229.5, 276.9, 371.4, 433.4, 461.0)),
                           (SLOW, (363.6, 362.2, 459.2, 600.5, 688.3, 751.6))):
        (build / "characterise" / corner).mkdir(parents=True)
        (build / "characterise" / corner / "wv_test_filt.json").write_text(json.dumps(filter_result(corner=corner)))
        width_file(build, corner, "wv_test_filt", *widths[:2])
        width_file(build, corner, "kit_filtw1", *widths[2:4], "kit composition")
        width_file(build, corner, "kit_filtw1_sd3", *widths[4:], "kit composition")
    write_extracted(build, DELAY_PORTS)
    simulated = []

    def characterise(studies, jobs):
        simulated.extend(studies)
        return [filter_result(target.name, corner.name, slews, loads) for target, corner, _, slews, loads in studies]

    monkeypatch.setattr(comparison, "ROOT", root)
    monkeypatch.setattr(comparison, "characterise", characterise)
    return build, simulated


def test_command_line_sets_a_filter_beside_its_composition(filter_project, capsys):
    build, simulated = filter_project
    assert comparison.main(["wv_test_filt", "--build", str(build), "--jobs", "1"]) == 0
    assert [(target.name, corner.name) for target, corner, _, _, _ in simulated] == [
        ("kit_filtw1", TYP), ("kit_filtw1", SLOW)]
    text = (build / "doc" / "comparison.md").read_text()
    assert text == capsys.readouterr().out
    kit = "4 x sg13g2_dlygate4sd1_1 + sg13g2_o21ai_1 + 2 x sg13g2_nand2_1"
    assert table_rows(filter_table(text)) == [
        f"| {TYP} | wv_test_filt | 99.0 / 132.0 | 230.5 / 229.5 | 9.90 | 50.0 | 21.77 |",
        f"| {TYP} | {kit} | 99.0 / 132.0 | 276.9 / 371.4 | 9.90 | 50.0 | {kit_area():.2f} |",
        f"| {SLOW} | wv_test_filt | 99.0 / 132.0 | 363.6 / 362.2 | 9.90 | 50.0 | 21.77 |",
        f"| {SLOW} | {kit} | 99.0 / 132.0 | 459.2 / 600.5 | 9.90 | 50.0 | {kit_area():.2f} |"]
    words = " ".join(text.split())
    assert (f"(kit_filtw1_sd3), high and low pulses are rejected up to 433.4 and 461.0 ps at {TYP}, and up to "
            f"688.3 and 751.6 ps at {SLOW}. That is more than the 500 ps that row filter_w1_max allows at "
            f"{SLOW}") in words
    assert f"The composition taken exceeds it too, rejecting up to 459.2 and 600.5 ps at {SLOW}." in words


def kit_area():
    kit_sizes = comparison.sizes(comparison.kit_lef())
    gates = [gate for gate, _, _ in comparison.COMPOSITIONS["filtw1"]["gates"]]
    return sum(kit_sizes[gate][0] * kit_sizes[gate][1] for gate in gates)


@pytest.mark.parametrize("corner, name", [(SLOW, "wv_test_filt"), (TYP, "kit_filtw1"), (SLOW, "kit_filtw1_sd3")])
def test_command_line_without_a_width_fails_before_simulating(filter_project, capsys, corner, name):
    build, simulated = filter_project
    (build / "filters" / corner / f"{name}.json").unlink()
    assert comparison.main(["wv_test_filt", "--build", str(build)]) == 1
    error = capsys.readouterr().err
    assert error.startswith("comparison: no rejected widths at ") and f"{corner}/{name}.json" in error
    assert simulated == []
    assert not (build / "doc").exists()


def test_command_line_with_a_garbled_width_fails(filter_project, capsys):
    build, simulated = filter_project
    path = build / "filters" / TYP / "kit_filtw1.json"
    path.write_text(path.read_text()[:-20])
    assert comparison.main(["wv_test_filt", "--build", str(build)]) == 1
    assert "is garbled" in capsys.readouterr().err
    assert simulated == []
