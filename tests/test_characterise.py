import math
import time
from pathlib import Path

import pytest

from wuvote.characteriser import characterise as ch
from wuvote.characteriser import decks as dk
from wuvote.studies import kit

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "characterise"
TYP = dk.Corner("typ_1p20V_25C", "tt", 1.2, 25)


def linear():
    netlist = CASES / "linear.spice"
    return ch.Target("lin_rc", netlist, dk.subckt_ports(netlist, "lin_rc"), ["A"], {"Y": "A"})


def majority(netlist=Path("unused.spice")):
    return ch.Target("maj", netlist, ["Y", "A", "B", "C", "VDD", "VSS"], ["A", "B", "C"],
                     {"Y": "!(A&B | B&C | C&A)"})


def rc_crossing(share, ramp, rc):
    """Time from the start of a 0-to-1 ramp of length ramp at which an RC output reaches share."""
    def level(time):
        if time <= ramp:
            return (time - rc * (1 - math.exp(-time / rc))) / ramp
        return 1 - rc / ramp * (math.exp(-(time - ramp) / rc) - math.exp(-time / rc))
    low, high = 0.0, ramp + 20 * rc
    for _ in range(100):
        middle = (low + high) / 2
        low, high = (middle, high) if level(middle) < share else (low, middle)
    return (low + high) / 2


def synthetic_values(deck, delays, transition=0.05):
    """Measures that a clean run of deck would print, with delay delays[(i, j)] on both edges."""
    plan, values = deck.plan, {}
    ((_, (before, after)),) = plan["events"].items()
    for i, j, copy in plan["copies"]:
        ramp = dk.ramp_ns(plan["slews"][i])
        values[f"s{copy}"] = -1e-10
        for edge, start, level in (("r", plan["rise_at"], after), ("f", plan["fall_at"], before)):
            middle = start + ramp / 2 + delays[(i, j)]
            values[f"tm{edge}{copy}"] = middle * 1e-9
            first, last = middle - transition / 2, middle + transition / 2
            values[f"tl{edge}{copy}"] = (first if level else last) * 1e-9
            values[f"th{edge}{copy}"] = (last if level else first) * 1e-9
            values[f"v{edge}{copy}"] = level * plan["vdd"]
            values[f"e{edge}{copy}"] = -1e-15
            values[f"g{edge}{copy}"] = 1e-15
            values[f"q{edge}{copy}"] = -4e-15 if edge == "r" else 4e-15
            values[f"s{edge}{copy}"] = -1e-10
    return values


# measures read from ngspice's output

def test_measures_are_read():
    text = "tmr_0_0             =   5.33087e-10\nqr_0_0  = -4.49e-15 from= 5.0e-10 to= 9.5e-09\n"
    assert dk.parse_measures(text, ["tmr_0_0", "qr_0_0"], "out") == {"tmr_0_0": 5.33087e-10, "qr_0_0": -4.49e-15}


@pytest.mark.parametrize("text, message", [
    ("", "2 of 2 measures missing"),
    ("a = 1e-9\n", "1 of 2 measures missing, first b"),
    ("a = 1e-9\nError: measure  b  trig(TARG) : out of interval\n .meas tran b when v(y)=0.6 failed!\n",
     "out of interval"),
    ("a = 1e-9\nb = 1.2.3e-9\n", "not a number"),
    ("a = 1e-9\nb = nan\n", "not a number"),
    ("a = 1e-9\nb = failed\n", "not a number"),
])
def test_missing_or_garbled_measure_fails(text, message):
    with pytest.raises(dk.CharacteriseError, match=message):
        dk.parse_measures(text, ["a", "b"], "out")


def test_crossing_just_past_its_window_fails():
    assert dk.crossing({"t": 10.999e-9}, "t", 1.0, 11.0) == pytest.approx(10.999)
    with pytest.raises(dk.CharacteriseError, match="outside its window"):
        dk.crossing({"t": 11.001e-9}, "t", 1.0, 11.0)
    with pytest.raises(dk.CharacteriseError, match="outside its window"):
        dk.crossing({"t": 0.999e-9}, "t", 1.0, 11.0)


# reduction of one table deck

def test_output_that_does_not_settle_fails():
    deck = ch.table_deck(majority(), TYP, "A", {"B": 1, "C": 0}, (0.05,), (0.01,))
    values = synthetic_values(deck, {(0, 0): 0.1})
    values["vr_0_0"] = 0.121  # rising input, falling output: 0.1 VDD is the limit
    with pytest.raises(dk.CharacteriseError, match="ends at 0.121 V"):
        ch.reduce_table(deck, values)
    values["vr_0_0"] = 0.119
    ch.reduce_table(deck, values)


def test_delay_is_taken_from_the_input_midpoint():
    deck = ch.table_deck(majority(), TYP, "A", {"B": 1, "C": 0}, (0.06, 0.6), (0.01, 0.1))
    delays = {(0, 0): 0.011, (0, 1): 0.012, (1, 0): 0.021, (1, 1): 0.022}
    output, tables = ch.reduce_table(deck, synthetic_values(deck, delays, transition=0.07))
    assert output == "Y"
    for (i, j), delay in delays.items():
        assert tables["cell_fall"][i][j] == pytest.approx(delay, abs=1e-9)
        assert tables["cell_rise"][i][j] == pytest.approx(delay, abs=1e-9)
        assert tables["fall_transition"][i][j] == pytest.approx(0.07, abs=1e-9)
        assert tables["rise_charge"][i][j] == pytest.approx(0.004)


@pytest.mark.parametrize("function, first", [("!(A&B | B&C | C&A)", "fall"), ("A&B | B&C | C&A", "rise")])
def test_energy_of_each_edge_against_a_hand_figure(function, first):
    # the two edges draw unequal charges, so energy written to the other edge's table shows
    target = ch.Target("maj", Path("unused.spice"), ["Y", "A", "B", "C", "VDD", "VSS"], ["A", "B", "C"],
                       {"Y": function})
    deck = ch.table_deck(target, TYP, "A", {"B": 1, "C": 0}, (0.05,), (0.01,))
    values = synthetic_values(deck, {(0, 0): 0.1})
    values.update({"er_0_0": -2e-15, "gr_0_0": 14e-15, "ef_0_0": -16e-15, "gf_0_0": 3e-15,
                   "sr_0_0": -1e-10, "sf_0_0": -2e-10, "s_0_0": -3e-10})
    _, tables = ch.reduce_table(deck, values)

    # the window is the 83 ps ramp of the slowest slew and 8 ns to settle, and leakage the mean of the
    # rest currents either side
    window = (0.05 / 0.6 + 8) * 1e-9
    half_load = 10e-15 * 1.2 ** 2 / 2 * 1e12
    input_rising = 1.2 * ((2e-15 + 14e-15) / 2 - (1e-10 + 2e-10) / 2 * window) * 1e12 - half_load
    input_falling = 1.2 * ((16e-15 + 3e-15) / 2 - (2e-10 + 3e-10) / 2 * window) * 1e12 - half_load
    assert input_rising == pytest.approx(0.0023985, rel=1e-4)
    assert input_falling == pytest.approx(0.0041976, rel=1e-4)
    second = "rise" if first == "fall" else "fall"
    assert tables[f"{first}_power"][0][0] == pytest.approx(input_rising, rel=1e-6)
    assert tables[f"{second}_power"][0][0] == pytest.approx(input_falling, rel=1e-6)


def test_20_and_80_percent_in_the_wrong_order_fail():
    deck = ch.table_deck(majority(), TYP, "A", {"B": 1, "C": 0}, (0.05,), (0.01,))
    values = synthetic_values(deck, {(0, 0): 0.1})
    values["thr_0_0"], values["tlr_0_0"] = values["tlr_0_0"], values["thr_0_0"]
    with pytest.raises(dk.CharacteriseError, match="wrong order"):
        ch.reduce_table(deck, values)


# the slowest side state at each point

@pytest.mark.parametrize("order", [0, 1])
def test_worst_side_state_in_both_orders(order):
    slow = [[0.3, 0.1], [0.2, 0.4]]
    fast = [[0.2, 0.2], [0.1, 0.3]]
    tables = [slow, fast] if order == 0 else [fast, slow]
    assert ch.worst(tables) == [[0.3, 0.2], [0.2, 0.4]]


def collect_with_leakage(target, decks, found, grid):
    """collect() on the given runs and a clean leakage run."""
    leakage = ch.leakage_deck(target, TYP)
    return ch.collect(target, TYP, decks + [leakage], found + [{name: -1e-10 for name in leakage.measures}], *grid)


@pytest.mark.parametrize("order", [0, 1])
def test_collect_publishes_the_slower_side_state(order):
    target = majority()
    grid = ((0.05,), (0.01,))
    decks = [ch.table_deck(target, TYP, "A", state, *grid) for state in ({"B": 0, "C": 1}, {"B": 1, "C": 0})]
    found = [synthetic_values(decks[0], {(0, 0): 0.150}), synthetic_values(decks[1], {(0, 0): 0.120})]
    if order:
        decks, found = decks[::-1], found[::-1]
    for pin in ("B", "C"):
        deck = ch.table_deck(target, TYP, pin, {"A": 1, **({"B": 0} if pin == "C" else {"C": 0})}, *grid)
        decks.append(deck)
        found.append(synthetic_values(deck, {(0, 0): 0.1}))
    result = collect_with_leakage(target, decks, found, grid)
    arc = next(arc for arc in result["arcs"] if arc["pin"] == "A")
    assert arc["states"] == 2
    assert arc["cell_rise"][0][0] == pytest.approx(0.150)
    assert arc["sense"] == "negative_unate"


def test_a_run_without_leakage_fails():
    target = majority()
    deck = ch.table_deck(target, TYP, "A", {"B": 1, "C": 0}, (0.05,), (0.01,))
    with pytest.raises(dk.CharacteriseError, match="no leakage run"):
        ch.collect(target, TYP, [deck], [synthetic_values(deck, {(0, 0): 0.1})], (0.05,), (0.01,))


def test_pin_that_moves_no_output_fails():
    target = majority()
    with pytest.raises(dk.CharacteriseError, match="moves no output"):
        ch.table_deck(target, TYP, "A", {"B": 1, "C": 1})


# corners

def test_corners_come_from_the_specification():
    corners = dk.read_corners()
    assert [corner.name for corner in corners] == ["typ_1p20V_25C", "slow_1p08V_125C"]
    assert corners[1].process == "ss" and corners[1].vdd == 1.08 and corners[1].temp == 125


def test_missing_or_garbled_limits_fail(tmp_path):
    with pytest.raises(dk.CharacteriseError, match="cannot read the corners"):
        dk.read_corners(tmp_path / "none.toml")
    (tmp_path / "bad.toml").write_text("[[corner]]\nname = \"typ\"\nvdd = 1.2\n")
    with pytest.raises(dk.CharacteriseError, match="has no process"):
        dk.read_corners(tmp_path / "bad.toml")


# runs of ngspice

def test_ngspice_missing_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    deck = ch.leakage_deck(linear(), TYP)
    with pytest.raises(dk.CharacteriseError, match="ngspice is not on PATH"):
        dk.run_deck(deck, tmp_path / "run")


def test_deck_that_ngspice_cannot_read_fails(tmp_path):
    deck = ch.leakage_deck(linear(), TYP)
    deck.text = deck.text.replace("lin_rc\n", "no_such_cell\n")
    with pytest.raises(dk.CharacteriseError):
        dk.run_deck(deck, tmp_path / "run")


@pytest.fixture(scope="module")
def linear_result(tmp_path_factory):
    folder = tmp_path_factory.mktemp("linear")
    (result,) = ch.characterise([(linear(), TYP, folder, (0.02, 0.38), (0.001, 0.01, 0.1))], 2)
    return result


def test_linear_delay_and_slew_match_the_rc_response(linear_result):
    arc = linear_result["arcs"][0]
    assert arc["sense"] == "positive_unate"
    for i, slew in enumerate(linear_result["slews"]):
        ramp = dk.ramp_ns(slew)
        for j, load in enumerate(linear_result["loads"]):
            rc = 10e3 * load * 1e-12 * 1e9
            delay = rc_crossing(0.5, ramp, rc) - ramp / 2
            slew_out = rc_crossing(0.8, ramp, rc) - rc_crossing(0.2, ramp, rc)
            for edge in ("rise", "fall"):
                assert arc[f"cell_{edge}"][i][j] == pytest.approx(delay, rel=0.01, abs=0.001)
                assert arc[f"{edge}_transition"][i][j] == pytest.approx(slew_out, rel=0.01, abs=0.001)


def test_fastest_linear_edge_within_half_a_percent(linear_result):
    # 20% to 80% takes 22.8 ps at 0.02 ns and 1 fF, which a 10 ps step limit read 1.2% slow
    arc = linear_result["arcs"][0]
    ramp, rc = dk.ramp_ns(0.02), 10e3 * 1e-15 * 1e9
    delay = rc_crossing(0.5, ramp, rc) - ramp / 2
    slew_out = rc_crossing(0.8, ramp, rc) - rc_crossing(0.2, ramp, rc)
    for edge in ("rise", "fall"):
        assert arc[f"cell_{edge}"][0][0] == pytest.approx(delay, rel=0.005)
        assert arc[f"{edge}_transition"][0][0] == pytest.approx(slew_out, rel=0.005)


def test_linear_capacitance_is_its_capacitor(linear_result):
    # ngspice's integral over the 33 ps ramp of the fastest slew reads 0.3% low, so 1% is allowed
    found = linear_result["pins"]["A"]
    assert found["rise_capacitance"] == pytest.approx(0.005, rel=0.01)
    assert found["fall_capacitance"] == pytest.approx(0.005, rel=0.01)
    assert found["rise_range"][1] == pytest.approx(0.005, rel=0.002)


def test_linear_leakage_is_v_squared_over_r(linear_result):
    for state in linear_result["leakage"]:
        assert state["power"] == pytest.approx(1.2 ** 2 / 1e9 * 1e12, rel=0.005)


def test_linear_energy_is_minus_half_cv2_per_edge(linear_result):
    # the follower takes no supply current, so only the load's CV2 is left, with a minus sign
    arc = linear_result["arcs"][0]
    for i in range(2):
        for j, load in enumerate(linear_result["loads"]):
            for edge in ("rise", "fall"):
                assert arc[f"{edge}_power"][i][j] == pytest.approx(-load * 1.2 ** 2 / 2, rel=0.01)


def test_inverter_delay_slew_and_energy_against_a_second_simulation(tmp_path):
    # the kit's inverter by the characteriser, then by one plain deck with trig and targ and its own
    # supply charges over each input edge
    netlist = kit.schematic()
    target = ch.Target("sg13g2_inv_1", netlist, dk.subckt_ports(netlist, "sg13g2_inv_1"), ["A"], {"Y": "!A"})
    (result,) = ch.characterise([(target, TYP, tmp_path / "table", (0.14,), (0.01,))], 1)
    arc = result["arcs"][0]

    ramp = dk.ramp_ns(0.14)
    deck = "\n".join([
        "* sg13g2_inv_1 once, measured by trig and targ",
        *dk.header(TYP, target),
        "vdd vdd 0 1.2",
        "vss vss 0 0",
        f"vin a 0 pwl(0 0 1n 0 {1 + ramp}n 1.2 11n 1.2 {11 + ramp}n 0)",
        "x1 y a vdd vss sg13g2_inv_1",
        "cload y 0 10f",
        ".meas tran fall trig v(a) val=0.6 rise=1 targ v(y) val=0.6 fall=1",
        ".meas tran rise trig v(a) val=0.6 fall=1 targ v(y) val=0.6 rise=1",
        ".meas tran fslew trig v(y) val=0.96 fall=1 targ v(y) val=0.24 fall=1",
        ".meas tran rslew trig v(y) val=0.24 rise=1 targ v(y) val=0.96 rise=1",
        ".meas tran vdd_up integ i(vdd) from=1n to=11n",
        ".meas tran vss_up integ i(vss) from=1n to=11n",
        ".meas tran vdd_down integ i(vdd) from=11n to=21n",
        ".meas tran vss_down integ i(vss) from=11n to=21n",
        ".meas tran rest_low avg i(vdd) from=0.5n to=1n",
        ".meas tran rest_high avg i(vdd) from=10.5n to=11n",
        ".meas tran rest_end avg i(vdd) from=20.5n to=21n",
        ".tran 1p 21n 0 2p", ".end", ""])
    names = ["fall", "rise", "fslew", "rslew", "vdd_up", "vss_up", "vdd_down", "vss_down",
             "rest_low", "rest_high", "rest_end"]
    values = dk.run_deck(dk.Deck("once", deck, names), tmp_path / "once")

    assert arc["cell_fall"][0][0] == pytest.approx(values["fall"] * 1e9, rel=0.01)
    assert arc["cell_rise"][0][0] == pytest.approx(values["rise"] * 1e9, rel=0.01)
    assert arc["fall_transition"][0][0] == pytest.approx(values["fslew"] * 1e9, rel=0.01)
    assert arc["rise_transition"][0][0] == pytest.approx(values["rslew"] * 1e9, rel=0.01)

    # the rising input discharges the load into VSS, and the falling input charges it from VDD
    load_charge = 10e-15 * 1.2
    assert values["vss_up"] + values["vdd_up"] > 0.9 * load_charge
    assert -values["vdd_down"] - values["vss_down"] > 0.9 * load_charge

    # each edge: half of each supply's charge, less leakage over the 10 ns and half the load's CV2
    half_load = load_charge * 1.2 / 2 * 1e12
    up = 1.2 * ((-values["vdd_up"] + values["vss_up"]) / 2
                + (values["rest_low"] + values["rest_high"]) / 2 * 10e-9) * 1e12 - half_load
    down = 1.2 * ((-values["vdd_down"] + values["vss_down"]) / 2
                  + (values["rest_high"] + values["rest_end"]) / 2 * 10e-9) * 1e12 - half_load
    # the two edges differ by some 10%, well past the 1% that each is held to
    assert abs(up - down) > 0.05 * (up + down) / 2
    assert arc["fall_power"][0][0] == pytest.approx(up, rel=0.01)
    assert arc["rise_power"][0][0] == pytest.approx(down, rel=0.01)


# dynamic cells

def clocked(netlist=Path("unused.spice"), precharge="!CLK"):
    return ch.Target("np", netlist, ["Y", "A", "B", "C", "CLK", "VDD", "VSS"], ["A", "B", "C", "CLK"],
                     {"Y": "CLK&(A&B | B&C | C&A)"}, precharge)


@pytest.mark.parametrize("precharge, clock", [("!CLK", "CLK"), ("! CLK", "CLK"), ("", "")])
def test_clock_is_read_from_precharge(precharge, clock):
    assert clocked(precharge=precharge).clock == clock


@pytest.mark.parametrize("precharge", ["CLK", "!D", "!CLK&A", "!"])
def test_other_precharge_conditions_refused(precharge):
    with pytest.raises(dk.CharacteriseError, match="precharge"):
        clocked(precharge=precharge).clock


def test_data_inputs_are_timed_during_evaluate():
    decks = ch.plan_runs(clocked(), TYP, (0.05,), (0.01,))
    kinds = {(deck.plan.get("pin"), deck.plan.get("kind", "table")) for deck in decks if deck.name != "leakage"}
    assert kinds == {("A", "evaluate"), ("B", "evaluate"), ("C", "evaluate"), ("CLK", "table")}
    assert sum(deck.plan.get("pin") == "CLK" for deck in decks) == 4
    assert all(deck.plan["state"]["CLK"] == 1 for deck in decks if deck.plan.get("kind") == "evaluate")


def test_data_input_with_the_clock_low_refused():
    with pytest.raises(dk.CharacteriseError, match="during evaluate"):
        ch.evaluate_deck(clocked(), TYP, "A", {"B": 1, "C": 0, "CLK": 0}, (0.05,), (0.01,))


def evaluate_values(deck, delay, transition=0.05, load_charge=0.0):
    plan, values = deck.plan, {}
    for i, j, copy in plan["copies"]:
        middle = plan["rise_at"] + dk.ramp_ns(plan["slews"][i]) / 2 + delay
        values[f"tmr{copy}"] = middle * 1e-9
        values[f"tlr{copy}"] = (middle - transition / 2) * 1e-9
        values[f"thr{copy}"] = (middle + transition / 2) * 1e-9
        values[f"vr{copy}"] = plan["vdd"]
        values[f"vf{copy}"] = 0.0
        values[f"er{copy}"] = -load_charge
        values[f"ef{copy}"] = 0.0
        values[f"qr{copy}"] = -3e-15
        values[f"qf{copy}"] = 2e-15
        values[f"sr{copy}"] = 0.0
        values[f"sf{copy}"] = 0.0
    return values


def test_evaluate_delay_is_taken_from_the_input_midpoint():
    deck = ch.evaluate_deck(clocked(), TYP, "A", {"B": 1, "C": 0, "CLK": 1}, (0.05, 0.38), (0.01,))
    output, tables = ch.reduce_evaluate(deck, evaluate_values(deck, 0.123, transition=0.07))
    assert output == "Y"
    assert set(tables) == {"cell_rise", "rise_transition", "rise_power", "fall_power", "rise_charge", "fall_charge"}
    for i in range(2):
        assert tables["cell_rise"][i][0] == pytest.approx(0.123, abs=1e-9)
        assert tables["rise_transition"][i][0] == pytest.approx(0.07, abs=1e-9)
        assert tables["rise_charge"][i][0] == pytest.approx(0.003)
        assert tables["fall_charge"][i][0] == pytest.approx(0.002)


def test_evaluate_energy_takes_the_load_off_the_rising_edge():
    # a supply that only charges the 10 fF load, C times VDD, leaves no internal energy
    deck = ch.evaluate_deck(clocked(), TYP, "A", {"B": 1, "C": 0, "CLK": 1}, (0.05,), (0.01,))
    _, tables = ch.reduce_evaluate(deck, evaluate_values(deck, 0.1, load_charge=10e-15 * 1.2))
    assert tables["rise_power"][0][0] == pytest.approx(0.0, abs=1e-9)
    assert tables["fall_power"][0][0] == pytest.approx(0.0, abs=1e-9)
    _, tables = ch.reduce_evaluate(deck, evaluate_values(deck, 0.1, load_charge=12e-15 * 1.2))
    assert tables["rise_power"][0][0] == pytest.approx(2e-3 * 1.2 * 1.2)


def test_evaluate_energy_of_each_edge_against_a_hand_figure():
    deck = ch.evaluate_deck(clocked(), TYP, "A", {"B": 1, "C": 0, "CLK": 1}, (0.05,), (0.01,))
    values = evaluate_values(deck, 0.1)
    values.update({"er_0_0": -20e-15, "ef_0_0": -4e-15, "sr_0_0": -1e-10, "sf_0_0": -3e-10})
    _, tables = ch.reduce_evaluate(deck, values)

    # only VDD is counted, and the load is charged on the rising edge
    window = (0.05 / 0.6 + 8) * 1e-9
    rising = 1.2 * (20e-15 - 1e-10 * window) * 1e12 - 10e-15 * 1.2 ** 2 * 1e12
    falling = 1.2 * (4e-15 - 3e-10 * window) * 1e12
    assert rising == pytest.approx(0.0095990, rel=1e-4)
    assert falling == pytest.approx(0.0047971, rel=1e-4)
    assert tables["rise_power"][0][0] == pytest.approx(rising, rel=1e-6)
    assert tables["fall_power"][0][0] == pytest.approx(falling, rel=1e-6)


@pytest.mark.parametrize("name, level, fails", [("vr_0_0", 1.079, True), ("vr_0_0", 1.081, False),
                                                ("vf_0_0", 0.121, True), ("vf_0_0", 0.119, False)])
def test_evaluate_output_that_does_not_settle_fails(name, level, fails):
    deck = ch.evaluate_deck(clocked(), TYP, "A", {"B": 1, "C": 0, "CLK": 1}, (0.05,), (0.01,))
    values = evaluate_values(deck, 0.1)
    values[name] = level
    if fails:
        with pytest.raises(dk.CharacteriseError, match=f"ends at {level:.3f} V"):
            ch.reduce_evaluate(deck, values)
    else:
        ch.reduce_evaluate(deck, values)


def test_evaluate_crossing_past_its_window_fails():
    deck = ch.evaluate_deck(clocked(), TYP, "A", {"B": 1, "C": 0, "CLK": 1}, (0.05,), (0.01,))
    values = evaluate_values(deck, 0.1)
    values["tmr_0_0"] = (deck.plan["rise_at"] + deck.plan["window"] + 0.001) * 1e-9
    with pytest.raises(dk.CharacteriseError, match="outside its window"):
        ch.reduce_evaluate(deck, values)


def test_dynamic_leakage_states_start_from_precharge():
    deck = ch.leakage_deck(clocked(), TYP)
    assert "c_1" in deck.measures and "c_0" not in deck.measures
    assert "vclk_1 clk_1 0 pwl(0 0 0.2n" in deck.text
    assert "from=1900n to=2000n" in deck.text
    static = ch.leakage_deck(majority(), TYP)
    assert "from=1n to=2n" in static.text and ".tran 0.01n 2n" in static.text and "vclk" not in static.text


@pytest.mark.parametrize("order", [0, 1])
def test_collect_publishes_the_slower_evaluate_state(order):
    target = clocked()
    grid = ((0.05,), (0.01,))
    decks, found = [], []
    for pin in ("A", "B", "C"):
        others = [name for name in ("A", "B", "C") if name != pin]
        states = [{others[0]: 1, others[1]: 0, "CLK": 1}, {others[0]: 0, others[1]: 1, "CLK": 1}]
        delays = [0.150, 0.120] if order == 0 else [0.120, 0.150]
        for state, delay in zip(states, delays):
            deck = ch.evaluate_deck(target, TYP, pin, state, *grid)
            decks.append(deck)
            found.append(evaluate_values(deck, delay))
    clock = ch.table_deck(target, TYP, "CLK", {"A": 1, "B": 1, "C": 0}, *grid)
    decks.append(clock)
    found.append(synthetic_values(clock, {(0, 0): 0.2}))
    result = collect_with_leakage(target, decks, found, grid)
    arcs = {arc["pin"]: arc for arc in result["arcs"]}
    assert arcs["A"]["cell_rise"][0][0] == pytest.approx(0.150)
    assert "cell_fall" not in arcs["A"]
    assert arcs["CLK"]["cell_fall"][0][0] == pytest.approx(0.2)
    assert result["precharge"] == "!CLK"


# the run pool against make's job count

def test_pool_ignores_the_load_of_the_moment(monkeypatch):
    monkeypatch.delenv("MAKEFLAGS", raising=False)
    monkeypatch.setattr(dk.os, "getloadavg", lambda: (64.0, 64.0, 64.0))
    monkeypatch.setattr(dk.os, "sched_getaffinity", lambda pid: {0, 1, 2})
    assert dk.Tokens().workers == 3
    assert dk.Tokens(5).workers == 5


@pytest.mark.parametrize("flags, fifo", [
    ("-j8 --jobserver-auth=fifo:/tmp/GMfifo1", "/tmp/GMfifo1"),
    ("--jobserver-auth=3,4 -j2", None),
    ("", None)])
def test_jobserver_read_from_makeflags(flags, fifo):
    assert dk.jobserver_fifo(flags) == fifo


def counted_runs(monkeypatch, seconds):
    """A stand-in for run_deck that takes the given time; the list it returns holds the most runs at once."""
    lock = dk.threading.Lock()
    running, most = [0], [0]

    def fake_run(deck, folder):
        with lock:
            running[0] += 1
            most[0] = max(most[0], running[0])
        time.sleep(seconds)
        with lock:
            running[0] -= 1
        return {"n": deck}

    monkeypatch.setattr(dk, "run_deck", fake_run)
    return most


def test_runs_share_the_jobserver_tokens(tmp_path, monkeypatch):
    fifo = tmp_path / "jobserver"
    dk.os.mkfifo(fifo)
    keep = dk.os.open(fifo, dk.os.O_RDWR)
    dk.os.write(keep, b"++")
    monkeypatch.setenv("MAKEFLAGS", f"-j3 --jobserver-auth=fifo:{fifo}")
    monkeypatch.setattr(dk.os, "sched_getaffinity", lambda pid: set(range(8)))
    most = counted_runs(monkeypatch, 0.05)
    results = dk.run_all([(n, tmp_path) for n in range(12)])
    assert [item["n"] for item in results] == list(range(12))
    # two tokens in the fifo and the one that make gave this process
    assert most[0] == 3
    dk.os.set_blocking(keep, False)
    assert len(dk.os.read(keep, 8)) == 2
    dk.os.close(keep)


def test_runs_go_on_in_the_own_slot_when_the_jobserver_is_empty(tmp_path, monkeypatch):
    # make -j2 with two characterisers running leaves no token in the fifo, so every run must take
    # the slot that make gave this process, one after another
    fifo = tmp_path / "jobserver"
    dk.os.mkfifo(fifo)
    keep = dk.os.open(fifo, dk.os.O_RDWR)
    monkeypatch.setenv("MAKEFLAGS", f"-j2 --jobserver-auth=fifo:{fifo}")
    monkeypatch.setattr(dk.os, "sched_getaffinity", lambda pid: set(range(8)))
    most, results = counted_runs(monkeypatch, 0.01), []
    worker = dk.threading.Thread(target=lambda: results.extend(dk.run_all([(n, tmp_path) for n in range(12)])),
                                 daemon=True)
    worker.start()
    worker.join(60)
    # a pool stuck on the empty fifo never returns
    assert not worker.is_alive()
    assert [item["n"] for item in results] == list(range(12)) and most[0] == 1
    dk.os.close(keep)


def test_closed_jobserver_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("MAKEFLAGS", f"--jobserver-auth=fifo:{tmp_path / 'none'}")
    with pytest.raises(dk.CharacteriseError, match="cannot open make's jobserver"):
        dk.Tokens()


def test_measures_printed_to_a_hundredth_of_a_femtosecond(tmp_path):
    deck = dk.Deck("digits", "* one crossing near 10 ns\nv1 a 0 pwl(0 0 10.00001234n 0 10.00002234n 1)\nr1 a 0 1k\n"
                   ".meas tran t when v(a)=0.5 cross=1\n.tran 1p 10.1n 0 1p\n.end\n", ["t"])
    found = dk.run_deck(deck, tmp_path)
    assert found["t"] == pytest.approx(10.00001734e-9, abs=1e-17)
