import itertools

import pytest

from wuvote import comparison, function
from wuvote.characterise import CharacteriseError
from wuvote.comparison import ComparisonError, composition_netlist, figures

# port order of the kit's extracted netlists, and each gate's function
KIT_PORTS = {"sg13g2_o21ai_1": "Y A1 A2 B1 VDD VSS", "sg13g2_nand2_1": "Y A B VDD VSS",
             "sg13g2_and2_1": "X A B VDD VSS"}
KIT_FUNCTIONS = {"sg13g2_o21ai_1": ("Y", "!((A1|A2)&B1)"), "sg13g2_nand2_1": ("Y", "!(A&B)"),
                 "sg13g2_and2_1": ("X", "A&B")}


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
    return {"cell": "wv_test_maj3i", "arcs": arcs, "leakage": leakage}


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
    assert row["energy"]["B"] == pytest.approx((0.0002 + 0.0006) * 24 * 1000 / 2)


def test_figures_at_the_default_point():
    assert comparison.POINT == (2, 2)
    row = figures(result((10.0, 20.0, 60.0)))
    assert row["arcs"]["B"] == pytest.approx((66.0, 132.0))


def test_figures_mean_leakage_either_order():
    for powers in ((10.0, 20.0, 60.0), (60.0, 20.0, 10.0)):
        assert figures(result(powers))["leakage"] == pytest.approx(30.0)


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


def test_composition_computes_its_function(tmp_path):
    write_extracted(tmp_path)
    target = composition_netlist("maj3i", tmp_path)
    gates = instances(target.netlist)
    expected = function.parse(target.functions["Y"])
    for bits in itertools.product((0, 1), repeat=3):
        nets = dict(zip(target.inputs, bits))
        for cell, nodes in gates:
            output, text = KIT_FUNCTIONS[cell]
            ports = dict(zip(KIT_PORTS[cell].split(), nodes))
            values = {port: nets[net] for port, net in ports.items() if port not in (output, "VDD", "VSS")}
            nets[ports[output]] = function.parse(text).evaluate(values)
        assert nets["Y"] == expected.evaluate(dict(zip(target.inputs, bits)))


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


def test_markdown_rows():
    found = figures(result((10.0, 20.0, 60.0)))
    text = comparison.markdown([("typ_1p20V_25C", "wv_test_maj3i", found, 12.3456)])
    row = [line for line in text.splitlines() if "wv_test_maj3i" in line]
    assert row == ["| typ_1p20V_25C | wv_test_maj3i | 33.0 / 66.0 | 66.0 / 132.0 | 99.0 / 198.0 | 13.20 | 30.0 | 12.35 |"]
