from pathlib import Path

import pytest

from wuvote.characteriser import libparse
from wuvote.characteriser.decks import CharacteriseError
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
