import itertools
from pathlib import Path

import pytest

from wuvote.characteriser import function, libparse
from wuvote.characteriser.decks import CharacteriseError
from wuvote.studies import kit, kitcheck
from wuvote.studies.kitcheck import errors, kit_state, misses, pending_misses, summary
from wuvote.pending import PendingError

CASES = Path(__file__).parent / "cases" / "characterise"

NAND2 = """library (kit_cases) {
  cell (sg13g2_nand2_1) {
    leakage_power () { value : 10; when : "!A&!B"; }
    leakage_power () { value : 20; when : "!A&B"; }
    leakage_power () { value : 30; when : "A&!B"; }
    leakage_power () { value : 40; when : "A&B"; }
    %s
  }
}
"""


def nand2(extra=""):
    return libparse.parse(NAND2 % extra, "nand2").one("cell", "sg13g2_nand2_1")


def inverter_result():
    # the first two slews and loads of the kit's 3 by 3 tables
    return {"cell": "sg13g2_inv_1", "corner": "typ_1p20V_25C", "vdd": 1.2, "temp": 25.0, "netlist": "inv.spice",
            "slews": [0.0186, 0.0966], "loads": [0.001, 0.005], "inputs": ["A"], "functions": {"Y": "!A"},
            "arcs": [{"pin": "A", "output": "Y", "sense": "negative_unate", "states": 1,
                      "cell_rise": [[0.021, 0.022], [0.023, 0.024]],
                      "cell_fall": [[0.041, 0.042], [0.043, 0.044]],
                      "rise_transition": [[0.031, 0.032], [0.033, 0.034]],
                      "fall_transition": [[0.051, 0.052], [0.053, 0.054]],
                      "rise_power": [[0.0021, 0.0022], [0.0023, 0.0024]],
                      "fall_power": [[0.0031, 0.0032], [0.0033, 0.0034]]}],
            "pins": {"A": {"rise_capacitance": 0.0023, "fall_capacitance": 0.0027,
                           "rise_range": [0.0022, 0.0024], "fall_range": [0.0026, 0.0028]}},
            "leakage": [{"when": "!A", "state": {"A": 0}, "power": 110.0},
                        {"when": "A", "state": {"A": 1}, "power": 190.0}]}


def test_errors_pair_ours_with_kit():
    library = libparse.read(CASES / "kit_inv.lib")
    rows = errors(inverter_result(), library)
    counts = {}
    for quantity, _, _, _ in rows:
        counts[quantity] = counts.get(quantity, 0) + 1
    assert counts == {"delay": 8, "transition": 8, "energy": 8, "energy_pair": 4, "capacitance": 2, "leakage": 2}
    found = {where: (ours, kit) for _, where, ours, kit in rows}
    assert found["A cell_rise at 0.0966 ns, 1 fF"] == (0.023, 0.04)
    assert found["A cell_fall at 0.0186 ns, 5 fF"] == (0.042, 0.0404)
    assert found["A fall_transition at 0.0966 ns, 5 fF"] == (0.054, 0.1005)
    assert found["A rise_power at 0.0966 ns, 1 fF"] == (0.0023, 0.004)
    assert found["A at 0.0966 ns, 5 fF"] == pytest.approx((0.0024 + 0.0034, 0.00402 + 0.00603))
    assert found["A fall_capacitance"] == (0.0027, 0.0026)
    assert found["leakage !A"] == (110.0, 100.0)
    assert found["leakage A"] == (190.0, 200.0)


def test_errors_off_the_kit_grid_refused():
    result = inverter_result()
    result["slews"] = [0.0186, 0.1]
    with pytest.raises(CharacteriseError, match="grid"):
        errors(result, libparse.read(CASES / "kit_inv.lib"))


def test_worst_is_the_largest_magnitude_in_either_order():
    plus = ("delay", "A cell_rise", 1.12, 1.0)
    minus = ("delay", "B cell_fall", 0.85, 1.0)
    for rows in ([plus, minus], [minus, plus]):
        row = summary(rows)["delay"]
        assert row["worst"] == pytest.approx(-15)
        assert row["worst_at"] == "B cell_fall"
        assert row["points"] == 2


def test_median_and_median_of_magnitude():
    rows = [("leakage", "s0", 105.0, 100.0), ("leakage", "s1", 80.0, 100.0), ("leakage", "s2", 101.0, 100.0),
            ("delay", "d0", 2.0, 1.0)]
    table = summary(rows)
    assert table["leakage"]["median"] == pytest.approx(1)
    assert table["leakage"]["median_abs"] == pytest.approx(5)
    assert table["leakage"]["worst"] == pytest.approx(-20)
    assert table["delay"]["median"] == pytest.approx(100)
    assert set(table) == {"leakage", "delay"}


def test_zero_kit_figure_refused():
    rows = [("leakage", "s0", 105.0, 100.0), ("leakage", "s1", 3.0, 0.0)]
    with pytest.raises(CharacteriseError, match="zero"):
        summary(rows)


def test_kit_state_picks_the_matching_condition():
    cell = nand2()
    for state, value in (({"A": 0, "B": 0}, 10), ({"A": 0, "B": 1}, 20), ({"A": 1, "B": 0}, 30), ({"A": 1, "B": 1}, 40)):
        assert kit_state(cell, state, {"Y": "!(A&B)"}) == value


def test_kit_state_condition_on_the_output():
    cell = libparse.parse("""library (kit_cases) {
      cell (sg13g2_inv_1) {
        leakage_power () { value : 7; when : "!A&Y"; }
        leakage_power () { value : 9; when : "A&!Y"; }
      }
    }""").one("cell", "sg13g2_inv_1")
    assert kit_state(cell, {"A": 0}, {"Y": "!A"}) == 7
    assert kit_state(cell, {"A": 1}, {"Y": "!A"}) == 9


def test_kit_state_matching_none_refused():
    cell = libparse.parse("""library (kit_cases) {
      cell (sg13g2_nand2_1) {
        leakage_power () { value : 10; when : "!A&!B"; }
        leakage_power () { value : 40; when : "A&B"; }
      }
    }""").one("cell", "sg13g2_nand2_1")
    with pytest.raises(CharacteriseError, match="0 leakage conditions"):
        kit_state(cell, {"A": 1, "B": 0}, {"Y": "!(A&B)"})


def test_kit_state_matching_two_refused():
    cell = nand2('leakage_power () { value : 50; when : "A"; }')
    with pytest.raises(CharacteriseError, match="2 leakage conditions"):
        kit_state(cell, {"A": 1, "B": 1}, {"Y": "!(A&B)"})


def test_kit_state_without_a_condition_refused():
    cell = nand2('leakage_power () { value : 50; }')
    with pytest.raises(CharacteriseError, match="without a condition"):
        kit_state(cell, {"A": 1, "B": 1}, {"Y": "!(A&B)"})


def test_pending_misses_reads_characteriser_rows(tmp_path):
    path = tmp_path / "pending"
    path.write_text("# rows of the specification that are not met yet\n"
                    "\n"
                    "library:miss:characteriser_delay        delays run long on the schematic netlist\n"
                    "library:miss:characteriser_energy_pair  rise plus fall is off\n"
                    "library:miss:connect_diodes             connect.py extracts no diodes\n"
                    "library:cell:wv_maj3_2                  static majority X2 is not built yet\n"
                    "wuvote:spec:characteriser_leakage       a row of another kind\n"
                    "# library:miss:characteriser_transition  dropped\n")
    assert pending_misses(path) == {"delay", "energy_pair"}


def test_pending_misses_of_a_missing_file_fail(tmp_path):
    with pytest.raises(PendingError, match="does not exist"):
        pending_misses(tmp_path / "pending")


def test_pending_misses_of_an_empty_file(tmp_path):
    path = tmp_path / "pending"
    path.write_text("# nothing pending\n")
    assert pending_misses(path) == set()


def test_misses_at_the_limit():
    tables = {"schematic": {"delay": {"median_abs": 10.01}, "transition": {"median_abs": 9.99},
                            "leakage": {"median_abs": 10.0}, "energy": {"median_abs": 42.0}},
              "extracted": {"capacitance": {"median_abs": 30.0}, "transition": {"median_abs": 12.0}}}
    assert misses(tables) == {"delay", "energy"}


@pytest.fixture(scope="module")
def kit_library():
    return kit.read(kitcheck.CORNER)


def kit_result(library, target, slews, loads, scale):
    """What the characteriser would report if it found the kit's own figures times scale[quantity]."""
    cell = library.one("cell", target.name)
    shape = len(slews), len(loads)

    def scaled(group, key, factor):
        values = group.one(key).table(library)[2]
        return [[values[i][j] * factor for j in range(shape[1])] for i in range(shape[0])]

    arcs = []
    for pin in target.inputs:
        for output in target.functions:
            timing = kitcheck.kit_timing(cell, output, pin, "timing")
            power = kitcheck.kit_timing(cell, output, pin, "internal_power")
            arc = {"pin": pin, "output": output}
            for quantity, group in (("delay", timing), ("transition", timing), ("energy", power)):
                for key in kitcheck.QUANTITIES[quantity]:
                    arc[key] = scaled(group, key, scale.get(quantity, 1.0))
            arcs.append(arc)
    pins = {pin: {key: float(cell.one("pin", pin).attrs[key]) * scale.get("capacitance", 1.0)
                  for key in kitcheck.QUANTITIES["capacitance"]} for pin in target.inputs}
    leakage = []
    for bits in itertools.product((0, 1), repeat=len(target.inputs)):
        state = dict(zip(target.inputs, bits))
        leakage.append({"when": function.when(state), "state": state,
                        "power": kit_state(cell, state, target.functions) * scale.get("leakage", 1.0)})
    return {"cell": target.name, "slews": list(slews), "loads": list(loads), "functions": target.functions,
            "arcs": arcs, "pins": pins, "leakage": leakage}


@pytest.fixture
def check(tmp_path, monkeypatch, kit_library):
    """kitcheck.main on a build of stub netlists, with the simulation replaced by the kit's figures
    scaled per netlist; returns a runner taking the scales and the pending rows."""
    build = tmp_path / "build"
    (build / "extracted").mkdir(parents=True)
    (build / "extracted" / "sg13g2_inv_1.spice").write_text(".subckt sg13g2_inv_1 Y A VDD VSS\n.ends\n")
    (build / "extracted" / "sg13g2_nand2_1.spice").write_text(".subckt sg13g2_nand2_1 Y A B VDD VSS\n.ends\n")
    simulated, scales = [], {}

    def characterise(studies, jobs):
        simulated.extend(studies)
        return [kit_result(kit_library, target, slews, loads, scales.get(folder.parent.name, {}))
                for target, _, folder, slews, loads in studies]

    monkeypatch.setattr(kitcheck.kit, "read", lambda corner: kit_library)
    monkeypatch.setattr(kitcheck, "characterise", characterise)

    def run(given, rows):
        scales.clear()
        scales.update(given)
        pending = tmp_path / "pending"
        pending.write_text("# rows that are not met yet\n" + "".join(f"{row}  reason\n" for row in rows))
        return kitcheck.main(["--build", str(build), "--jobs", "1", "--pending", str(pending)])

    return run, build, simulated


def test_main_passes_when_the_pending_list_matches(check, capsys):
    run, build, simulated = check
    # the extracted rows are shown and never decide
    scales = {"schematic": {"delay": 1.2}, "extracted": {"delay": 1.3, "leakage": 0.5}}
    assert run(scales, ["library:miss:characteriser_delay", "library:miss:connect_diodes"]) == 0
    assert capsys.readouterr().err == ""
    assert [(target.name, folder.parent.name, len(slews), len(loads)) for target, _, folder, slews, loads
            in simulated] == [("sg13g2_inv_1", "schematic", 5, 5), ("sg13g2_nand2_1", "schematic", 5, 5),
                              ("sg13g2_inv_1", "extracted", 5, 5), ("sg13g2_nand2_1", "extracted", 5, 5)]
    text = (build / "doc" / "characteriser_check.md").read_text()
    assert "| delay | schematic | 150 | +20.0 | 20.0 | +20.0 |" in text
    assert "| leakage | extracted | 6 | -50.0 | 50.0 | -50.0 |" in text


def test_main_fails_on_a_listed_miss_that_is_met(check, capsys):
    run, _, _ = check
    rows = ["library:miss:characteriser_delay", "library:miss:characteriser_leakage"]
    assert run({"schematic": {"delay": 1.2}}, rows) == 1
    error = capsys.readouterr().err
    assert "lists library:miss:characteriser_leakage, which is within 10% now, so the row must go" in error
    assert "characteriser_delay" not in error


def test_main_fails_on_an_unlisted_miss(check, capsys):
    run, _, _ = check
    assert run({"schematic": {"delay": 1.2, "transition": 0.85}}, ["library:miss:characteriser_delay"]) == 1
    error = capsys.readouterr().err
    assert "transition is over 10% on the schematic netlist" in error
    assert "does not list library:miss:characteriser_transition" in error
    assert "delay" not in error


def test_main_fails_on_a_row_of_no_quantity(check, capsys):
    run, _, _ = check
    assert run({}, ["library:miss:characteriser_delays"]) == 1
    assert "characteriser_delays, which is no quantity of the check" in capsys.readouterr().err


def test_main_just_past_the_limit(check, capsys):
    run, _, _ = check
    assert run({"schematic": {"capacitance": 1.1002}}, []) == 1
    assert "capacitance is over 10%" in capsys.readouterr().err
    assert run({"schematic": {"capacitance": 1.0998}}, []) == 0


def test_main_without_a_pending_list_fails_before_simulating(check, tmp_path, capsys):
    _, build, simulated = check
    assert kitcheck.main(["--build", str(build), "--pending", str(tmp_path / "absent")]) == 1
    assert "does not exist" in capsys.readouterr().err
    assert simulated == []
