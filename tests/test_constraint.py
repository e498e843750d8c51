from pathlib import Path

import pytest

from wuvote.characteriser import constraint as co
from wuvote.characteriser import characterise as ch
from wuvote.characteriser import decks as dk

TYP = dk.Corner("typ_1p20V_25C", "tt", 1.2, 25)


def clocked():
    return ch.Target("np", Path("unused.spice"), ["Y", "A", "B", "C", "CLK", "VDD", "VSS"], ["A", "B", "C", "CLK"],
                     {"Y": "CLK&(A&B | B&C | C&A)"}, "!CLK")


def search(kind="setup"):
    return next(item for item in co.searches(clocked(), TYP) if item.pin == "A" and item.kind == kind)


def run_values(deck, edge, levels=(0.0, 1.2)):
    """Output levels of a clean run: disturbed below the offset edge, right from it on."""
    return {f"y{copy}": levels[1] if offset < edge[point] else levels[0]
            for point, offset, copy in deck.plan["copies"]}


def test_every_data_pin_gets_setup_and_hold_with_both_side_states():
    found = co.searches(clocked(), TYP)
    assert sorted((item.pin, item.kind) for item in found) == sorted(
        (pin, kind) for pin in "ABC" for kind in ("setup", "hold"))
    for item in found:
        assert len(item.states) == 2
        assert all(state["CLK"] == 1 for state in item.states)


@pytest.mark.parametrize("kind", ["setup", "hold"])
def test_search_closes_on_the_edge(kind):
    item = search(kind)
    edge = {point: -0.0537 + 0.01 * point[1] - 0.02 * point[2] for point in item.points()}
    for run in range(co.RUNS):
        deck = co.constraint_deck(item, run)
        co.update(item, deck, run_values(deck, edge))
    for point, (bad, good) in item.brackets.items():
        assert bad < edge[point] <= good
        assert good - bad < 0.4 / (co.INNER_OFFSETS + 1) ** (co.RUNS - 1) + 1e-9
    table = co.table(item)
    assert -0.0837 <= table[1][2] < -0.0837 + 0.004


def test_disturbed_is_just_past_a_tenth_of_vdd():
    item = search()
    deck = co.constraint_deck(item, 0)
    values = run_values(deck, {point: 0.0 for point in item.points()}, levels=(0.119, 0.121))
    co.update(item, deck, values)
    assert all(bad == pytest.approx(-0.4) and good == pytest.approx(0.0) for bad, good in item.brackets.values())


@pytest.mark.parametrize("level, edge", [(0.0, "works"), (1.2, "fails")])
def test_no_bracket_in_the_first_run_fails(level, edge):
    item = search()
    deck = co.constraint_deck(item, 0)
    with pytest.raises(dk.CharacteriseError, match=f"every first offset {edge}"):
        co.update(item, deck, {name: level for name in deck.measures})


def test_failing_above_a_working_offset_fails():
    item = search("hold")
    deck = co.constraint_deck(item, 0)
    values = run_values(deck, {point: 0.0 for point in item.points()})
    point, offset, copy = deck.plan["copies"][-1]
    values[f"y{copy}"] = 1.2
    with pytest.raises(dk.CharacteriseError, match="fails at 1.2 ns but works"):
        co.update(item, deck, values)


def test_later_runs_stay_inside_the_bracket():
    item = search()
    point = item.points()[0]
    item.brackets[point] = (-0.4, 0.0)
    assert co.offsets_for(item, point) == pytest.approx([-0.32, -0.24, -0.16, -0.08])
    assert co.offsets_for(item, item.points()[1]) == list(co.FIRST_OFFSETS)


@pytest.mark.parametrize("order", [0, 1])
def test_table_takes_the_worse_side_state(order):
    item = search()
    for k, i, j in item.points():
        good = 0.05 if (k == order) else -0.02
        item.brackets[(k, i, j)] = (good - 0.01, good)
    assert co.table(item) == [[0.05] * 3] * 3


def test_table_with_a_missing_point_fails():
    item = search()
    for point in item.points()[:-1]:
        item.brackets[point] = (-0.1, 0.0)
    with pytest.raises(dk.CharacteriseError, match="misses a grid point"):
        co.table(item)


def test_offsets_that_start_the_data_too_early_refused(monkeypatch):
    monkeypatch.setattr(co, "FIRST_OFFSETS", (-0.4, 2.5))
    with pytest.raises(dk.CharacteriseError, match="too early"):
        co.constraint_deck(search(), 0)


def test_setup_data_falls_and_hold_data_rises():
    setup = co.constraint_deck(search("setup"), 0).text
    hold = co.constraint_deck(search("hold"), 0).text
    first = next(line for line in setup.splitlines() if line.startswith("vin_0_0_0_0 "))
    assert first.split("pwl(")[1].startswith("0 1.2 ")
    first = next(line for line in hold.splitlines() if line.startswith("vin_0_0_0_0 "))
    assert first.split("pwl(")[1].startswith("0 0 ")
    assert "find v(out_0_0_0_0) at=" in setup and "max v(out_0_0_0_0) from=" in hold


# the search against a plain bisection, and a data input's energy against one plain deck

def schematic(path):
    """wv_majnp_1 from its CDL, with each MOSFET an instance of the kit's subcircuit model."""
    lines = []
    for line in (Path(__file__).resolve().parent.parent / "cells" / "wv_majnp_1.cdl").read_text().splitlines():
        if line.startswith("M"):
            line = "X" + line.replace(" m=1", "").replace(" ng=1", "")
        lines.append(line)
    path.write_text("\n".join(lines) + "\n")
    return ch.Target("wv_majnp_1", path, dk.subckt_ports(path, "wv_majnp_1"), ["A", "B", "C", "CLK"],
                     {"Y": "CLK&(A&B | B&C | C&A)"}, "!CLK")


def plain_run(target, folder, kind, offset, state, slew=0.14):
    """One copy: A falls offset ns before CLK rises (setup), or rises offset ns after CLK falls (hold)."""
    ramp = dk.ramp_ns(slew)
    if kind == "setup":
        clock = f"pwl(0 0 {2 - ramp / 2}n 0 {2 + ramp / 2}n 1.2)"
        data = f"pwl(0 1.2 {2 - offset - ramp / 2}n 1.2 {2 - offset + ramp / 2}n 0)"
        measure = f".meas tran y find v(y) at={2 + ramp / 2 + 2}n"
        stop = 2 + ramp / 2 + 2.01
    else:
        clock = f"pwl(0 0 0.5n 0 {0.5 + ramp}n 1.2 {3 - ramp / 2}n 1.2 {3 + ramp / 2}n 0)"
        data = f"pwl(0 0 {3 + offset - ramp / 2}n 0 {3 + offset + ramp / 2}n 1.2)"
        measure = f".meas tran y max v(y) from={0.5 + ramp}n to=6n"
        stop = 6.01
    deck = "\n".join([
        f"* {kind} of A at {offset:.4f} ns", *dk.header(TYP, target), "vdd vdd 0 1.2", f"vclk clk 0 {clock}",
        f"va a 0 {data}", f"vb b 0 {1.2 * state['B']}", f"vc c 0 {1.2 * state['C']}",
        "x1 y a b c clk vdd 0 wv_majnp_1", "cload y 0 1f", measure, f".tran 1p {stop}n 0 10p", ".end", ""])
    return dk.run_deck(dk.Deck("plain", deck, ["y"]), folder)["y"] > 0.12


def bisected(target, folder, kind, state, steps=12):
    safe, unsafe = 1.0, -1.0
    for step in range(steps):
        middle = (safe + unsafe) / 2
        if plain_run(target, folder / f"{kind}_{state['B']}_{step}", kind, middle, state):
            unsafe = middle
        else:
            safe = middle
    return safe


def test_setup_and_hold_agree_with_a_plain_bisection(tmp_path, monkeypatch):
    target = schematic(tmp_path / "wv_majnp_1.spice")
    monkeypatch.setattr(co, "DATA_SLEWS", (0.14,))
    monkeypatch.setattr(co, "CLOCK_SLEWS", (0.14,))
    (result,) = co.characterise_constraints([(target, TYP, tmp_path / "search")], 2)
    for kind in ("setup", "hold"):
        found = result["pins"]["A"][kind][0][0]
        plain = max(bisected(target, tmp_path, kind, state) for state in ({"B": 1, "C": 0}, {"B": 0, "C": 1}))
        # the search publishes the working end of a 3.2 ps bracket
        assert plain <= found + 0.001
        assert found - plain < 0.004, (kind, found, plain)


def test_data_input_energy_against_a_plain_deck(tmp_path):
    target = schematic(tmp_path / "wv_majnp_1.spice")
    (result,) = ch.characterise([(target, TYP, tmp_path / "table", (0.14,), (0.01,))], 2)
    arc = next(arc for arc in result["arcs"] if arc["pin"] == "C")
    deck = "\n".join([
        "* C rising once during evaluate", *dk.header(TYP, target), "vdd vdd 0 1.2",
        "vclk clk 0 pwl(0 0 1n 0 1.03n 1.2)", "va a 0 1.2", "vb b 0 0",
        f"vc c 0 pwl(0 0 3n 0 {3 + dk.ramp_ns(0.14)}n 1.2)",
        "x1 y a b c clk vdd 0 wv_majnp_1", "cload y 0 10f",
        ".meas tran charge integ i(vdd) from=3n to=12n", ".meas tran quiet avg i(vdd) from=2.5n to=3n",
        ".tran 1p 12n 0 10p", ".end", ""])
    values = dk.run_deck(dk.Deck("plain", deck, ["charge", "quiet"]), tmp_path / "plain")
    # the supply charges the 10 fF load and the cell's own nodes; the load's CV2 is not internal
    internal = 1.2 * (-values["charge"] + values["quiet"] * 9e-9) * 1e12 - 0.01 * 1.2 ** 2
    assert arc["rise_power"][0][0] == pytest.approx(internal, rel=0.05)
    assert 0 < internal < 0.01 * 1.2 ** 2
