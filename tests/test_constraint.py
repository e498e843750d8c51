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


def made_up(base=-0.05, codes=None):
    """Edges of a made-up cell: each lane's edge moves with its side state, its slews and its preceding code."""
    codes = codes or {}

    def edge(lane):
        k, i, j, number = lane
        return base + 0.03 * k + 0.01 * i - 0.02 * j + codes.get((k, number), 0.0)
    return edge


def run_values(deck, edge, levels=None):
    """Output levels of a clean run, crossing a tenth of VDD at the lane's edge along a ramp 40 ps wide,
    or stepping between two levels there."""
    def level(offset, at):
        if levels:
            return levels[1] if offset < at else levels[0]
        return 1.2 * min(1.0, max(-0.1, 0.1 + (at - offset) / 0.04))
    return {name: level(offset, edge(lane)) for lane, offset, name in deck.plan["slots"]}


def search_through(item, edge, levels=None):
    for run in range(co.RUNS):
        deck = co.constraint_deck(item, run)
        co.update(item, deck, run_values(deck, edge, levels))
    return co.table(item)


def steady(search, k):
    """The code that leaves every input where the measured edge finds it."""
    state = {**search.states[k], search.pin: 1 if search.kind == "setup" else 0}
    return sum(state[pin] << (len(search.pins) - 1 - bit) for bit, pin in enumerate(search.pins))


def test_every_data_pin_gets_setup_and_hold_with_both_side_states():
    found = co.searches(clocked(), TYP)
    assert sorted((item.pin, item.kind) for item in found) == sorted(
        (pin, kind) for pin in "ABC" for kind in ("setup", "hold"))
    for item in found:
        assert len(item.states) == 2
        assert all(state["CLK"] == 1 for state in item.states)


@pytest.mark.parametrize("kind", ["setup", "hold"])
def test_search_closes_on_the_edge_of_the_worst_code(kind):
    item = search(kind)
    edge = made_up(codes={(0, 2): 0.012, (1, 6): 0.02, (1, 1): 0.008})
    rows = search_through(item, edge)
    assert item.chosen == {0: 2, 1: 6}
    for i, j in item.points():
        worst = max(edge((k, i, j, item.chosen[k])) for k in range(2))
        first = co.first_offsets(item, (i, j), co.FIRST_OFFSETS)
        width = (first[-1] - first[0]) / (co.FIRST_OFFSETS - 1) / (co.LAST_OFFSETS + 1)
        assert worst <= rows[i][j] < worst + width + 1e-9, (i, j)
    assert rows[0][0] - max(edge((k, 0, 0, item.chosen[k])) for k in range(2)) < 0.005


@pytest.mark.parametrize("first, second", [(2, 5), (5, 2)])
def test_worst_code_is_taken_in_either_order(first, second):
    item = search()
    search_through(item, made_up(codes={(0, first): 0.012, (0, second): 0.006}))
    assert item.chosen[0] == first


def test_code_runs_try_every_code_at_the_code_point_only():
    item = search()
    edge = made_up(codes={(0, 2): 0.3})
    first = co.plan(item, 0)
    assert sorted(first) == sorted((k, *co.CODE_POINT, number) for k in range(2) for number in range(8))
    deck = co.constraint_deck(item, 0)
    co.update(item, deck, run_values(deck, edge))
    second = co.plan(item, co.CODE_RUN)
    assert {lane[1:3] for lane in second} == {co.CODE_POINT}
    # code 2 of the first state needs 300 ps more, which leaves the others out of the running
    assert [lane[3] for lane in second if lane[0] == 0] == [2]
    assert len([lane for lane in second if lane[0] == 1]) > 1
    deck = co.constraint_deck(item, co.CODE_RUN)
    co.update(item, deck, run_values(deck, edge))
    third = co.plan(item, co.CODE_RUN + 1)
    # and the second state cannot set the code point's figure any more
    assert sorted(third) == sorted((k, i, j, item.chosen[k]) for k in range(2) for i, j in item.points()
                                   if (k, i, j) != (1, *co.CODE_POINT))


def test_tied_codes_go_to_the_lowest():
    item = search()
    search_through(item, made_up(codes={(0, 6): 0.01, (0, 3): 0.01}), levels=(0.0, 1.2))
    assert item.chosen[0] == 3


def test_steady_code_leaves_the_inputs_where_the_edge_finds_them():
    setup, hold = search("setup"), search("hold")
    assert [setup.code(steady(setup, k)) for k in range(2)] == [{"A": 1, "B": 0, "C": 1}, {"A": 1, "B": 1, "C": 0}]
    assert [hold.code(steady(hold, k)) for k in range(2)] == [{"A": 0, "B": 0, "C": 1}, {"A": 0, "B": 1, "C": 0}]


def test_code_failing_at_every_first_offset_fails():
    item = search()
    deck = co.constraint_deck(item, 0)
    with pytest.raises(dk.CharacteriseError, match="every offset fails"):
        co.update(item, deck, run_values(deck, made_up(codes={(1, 4): 2.0})))


def test_code_working_at_every_first_offset_is_left_behind():
    item = search()
    edge = made_up(codes={(0, 3): -2.0})
    deck = co.constraint_deck(item, 0)
    co.update(item, deck, run_values(deck, edge))
    assert co.bracket(item, (0, *co.CODE_POINT, 3))[0] is None
    assert 3 not in co.contenders(item, 0) and 3 in co.contenders(item, 1)


def test_disturbed_is_just_past_a_tenth_of_vdd():
    item = search()
    deck = co.constraint_deck(item, 0)
    co.update(item, deck, run_values(deck, lambda lane: 0.0, levels=(0.119, 0.121)))
    for lane in item.levels:
        bad, good = co.bracket(item, lane)
        assert bad < 0.0 <= good and item.levels[lane][good] == pytest.approx(0.119 / 1.2)


@pytest.mark.parametrize("level, edge", [(0.0, "works"), (1.2, "fails")])
def test_no_bracket_in_the_first_run_fails(level, edge):
    item = search()
    deck = co.constraint_deck(item, 0)
    with pytest.raises(dk.CharacteriseError, match=f"every offset {edge}"):
        co.update(item, deck, {name: level for name in deck.measures})


def test_failing_above_a_working_offset_fails():
    item = search("hold")
    deck = co.constraint_deck(item, 0)
    values = run_values(deck, lambda lane: 0.0)
    lane, offset, name = deck.plan["slots"][-1]
    values[name] = 1.2
    with pytest.raises(dk.CharacteriseError, match=f"fails at {offset:g} ns but works"):
        co.update(item, deck, values)


def test_later_runs_stay_inside_the_bracket():
    item = search()
    edge = made_up()
    for run in range(co.CODE_RUN + 2):
        lanes = co.plan(item, run)
        for lane, offsets in lanes.items():
            if lane in item.levels:
                bad, good = co.bracket(item, lane)
                assert all(bad < offset < good for offset in offsets)
            else:
                assert offsets == co.first_offsets(item, lane[1:3], co.CODE_FIRST if run == 0 else co.FIRST_OFFSETS)
        deck = co.constraint_deck(item, run, lanes)
        co.update(item, deck, run_values(deck, edge))
    assert co.inside(-0.4, 0.0, 4) == pytest.approx([-0.32, -0.24, -0.16, -0.08])


def test_first_offsets_span_the_ramps_and_keep_the_data_in_its_phase():
    item = search()
    near = co.first_offsets(item, (0, 0), co.FIRST_OFFSETS)
    assert len(near) == co.FIRST_OFFSETS
    assert near[0] == pytest.approx(-near[-1]) and near[-1] == pytest.approx(co.SPAN_NS + dk.ramp_ns(0.02))
    far = co.first_offsets(item, (2, 2), co.FIRST_OFFSETS)
    assert far[-1] == pytest.approx(co.legal(item, (2, 2))[1])
    for offset in far:
        co.waves(item, (0, 2, 2, 0), offset)


@pytest.mark.parametrize("order", [0, 1])
def test_table_takes_the_worse_side_state(order):
    item = search()
    item.chosen = {0: 3, 1: 4}
    for k in range(2):
        for i, j in item.points():
            good = 0.05 if k == order else -0.02
            item.levels[(k, i, j, item.chosen[k])] = {good - 0.01: 1.0, good: 0.0}
    assert co.table(item) == [[0.05] * 3] * 3


@pytest.mark.parametrize("order", [0, 1])
def test_side_state_below_the_other_is_not_run_again(order):
    item = search()
    item.chosen = {0: 3, 1: 3}
    for k in range(2):
        for i, j in item.points():
            good = 0.05 if k == order else -0.02
            item.levels[(k, i, j, 3)] = {good - 0.01: 1.0, good: 0.0}
    lanes = co.plan(item, co.RUNS - 1)
    assert sorted(lanes) == sorted((order, i, j, 3) for i, j in item.points())


def test_table_with_a_missing_point_fails():
    item = search()
    item.chosen = {0: 3, 1: 3}
    for k in range(2):
        for i, j in item.points()[:-1]:
            item.levels[(k, i, j, 3)] = {-0.1: 1.0, 0.0: 0.0}
    with pytest.raises(dk.CharacteriseError, match="misses a grid point"):
        co.table(item)


def test_offsets_that_start_the_data_too_early_refused():
    item = search()
    high = co.legal(item, (2, 2))[1]
    co.waves(item, (0, 2, 2, 0), high)
    with pytest.raises(dk.CharacteriseError, match="before the inputs settle"):
        co.waves(item, (0, 2, 2, 0), high + 0.01)


def test_setup_data_falls_and_hold_data_rises():
    for kind, before in (("setup", 1.2), ("hold", 0.0)):
        item = search(kind)
        clock, inputs, _, _ = co.waves(item, (0, 1, 1, steady(item, 0)), 0.0)
        assert [volts for _, volts in inputs["A"]] == [before, before, 1.2 - before]
        assert inputs["C"] == [(0, 1.2)] and inputs["B"] == [(0, 0.0)]
    deck = co.constraint_deck(search("setup"), 0).text
    assert "meas tran y_0 find v(out) at=" in deck
    assert "meas tran y_0 max v(out) from=" in co.constraint_deck(search("hold"), 0).text


@pytest.mark.parametrize("kind", ["setup", "hold"])
def test_each_copy_runs_a_clock_cycle_from_its_code(kind):
    item = search(kind)
    clock, inputs, critical, (begin, watch) = co.waves(item, (1, 1, 1, 0b101), 0.0)
    rises = [time for (time, volts), (_, before) in zip(clock[1:], clock) if volts > before]
    falls = [time for (time, volts), (_, before) in zip(clock[1:], clock) if volts < before]
    assert len(rises) == 2 and falls[0] < rises[1] and rises[1] == pytest.approx(begin)
    assert rises[1] - falls[0] == pytest.approx(co.LOW_NS)
    code, state = {"A": 1, "B": 0, "C": 1}, {"A": 1 if kind == "setup" else 0, "B": 1, "C": 0}
    for pin in "ABC":
        assert inputs[pin][0] == (0, 1.2 * code[pin])
        moves = [time for (time, volts), (_, before) in zip(inputs[pin][1:], inputs[pin]) if volts != before]
        if code[pin] != state[pin]:
            assert moves[0] == pytest.approx(falls[0] + dk.ramp_ns(co.MOVE_SLEW))


@pytest.mark.parametrize("kind", ["setup", "hold"])
@pytest.mark.parametrize("point, data, clock", [((0, 2), 0.02, 1.0), ((2, 0), 1.0, 0.02)])
def test_off_diagonal_point_takes_its_own_slews(kind, point, data, clock):
    item = search(kind)
    clock_wave, inputs, _, (begin, _) = co.waves(item, (0, *point, steady(item, 0)), 0.0)
    edge = inputs["A"][-2:]
    assert edge[1][0] - edge[0][0] == pytest.approx(dk.ramp_ns(data))
    measured = clock_wave[-2:]
    assert measured[1][0] - measured[0][0] == pytest.approx(dk.ramp_ns(clock))
    lane = (0, *point, steady(item, 0))
    lines = co.constraint_deck(item, 2, {lane: [0.0]}).text.splitlines()
    assert f"alter @vclk[pwl] = {co.vector(clock_wave)}" in lines
    assert f"alter @va[pwl] = {co.vector(inputs['A'])}" in lines


def test_table_rows_run_along_the_data_slews():
    item = search()
    rows = search_through(item, made_up())
    # the made-up edge grows with the data slew and falls with the clock slew
    assert rows[2][0] > rows[1][1] > rows[0][2]


def test_every_search_takes_at_most_four_runs(monkeypatch):
    runs = []
    edge = made_up()

    def fake(pairs, jobs):
        runs.append(len(pairs))
        return [run_values(deck, edge) for deck, _ in pairs]
    monkeypatch.setattr(co, "run_all", fake)
    item = search()
    co.run_searches([(item, Path("unused"))], 1)
    assert co.RUNS <= 4 and runs == [1] * co.RUNS


def test_deck_runs_each_copy_in_turn():
    deck = co.constraint_deck(search(), 0)
    lines = deck.text.splitlines()
    assert sum(line.startswith("tran ") for line in lines) == len(deck.plan["slots"]) == len(deck.measures)
    assert lines.index(".control") < lines.index(".endc") == len(lines) - 2


# the search against a plain bisection from the same preceding cycle, and a data input's energy against one plain deck

def pending_keys():
    rows = (Path(__file__).resolve().parent.parent / "signoff" / "pending").read_text().splitlines()
    return {row.split()[0] for row in rows if row.strip() and not row.startswith("#")}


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


def pwl(points):
    return "pwl(" + " ".join(f"{time:.6g}n {volts:.6g}" for time, volts in points) + ")"


def plain_run(target, folder, kind, offset, state, code, data_slew, clock_slew):
    """One copy with a 5 ps step limit: CLK high for one evaluate of code, low for a precharge in
    which the inputs take state as CLK's fall ends, then A falls offset ns before CLK rises (setup),
    or rises offset ns after CLK falls again (hold)."""
    data, clock = dk.ramp_ns(data_slew), dk.ramp_ns(clock_slew)
    first = co.START_NS + clock / 2
    fall = first + co.HIGH_NS
    rise = fall + co.LOW_NS
    edges = [(0, 0), (first - clock / 2, 0), (first + clock / 2, 1.2), (fall - clock / 2, 1.2),
             (fall + clock / 2, 0), (rise - clock / 2, 0), (rise + clock / 2, 1.2)]
    settled = fall + clock / 2
    before = {"A": 1 if kind == "setup" else 0, **state}
    sources = {}
    for pin in "ABC":
        points = [(0, 1.2 * code[pin])]
        if code[pin] != before[pin]:
            points += [(settled, 1.2 * code[pin]), (settled + dk.ramp_ns(0.02), 1.2 * before[pin])]
        sources[pin] = points
    if kind == "setup":
        start = rise - offset - data / 2
        sources["A"] += [(start, 1.2), (start + data, 0)]
        end = rise + clock / 2 + co.EVALUATE_NS
        measure = f".meas tran y find v(y) at={end:.6g}n"
    else:
        last = rise + co.HIGH_NS
        edges += [(last - clock / 2, 1.2), (last + clock / 2, 0)]
        start = last + offset - data / 2
        sources["A"] += [(start, 0), (start + data, 1.2)]
        end = start + data / 2 + co.HOLD_WATCH_NS
        measure = f".meas tran y max v(y) from={rise + clock / 2:.6g}n to={end:.6g}n"
    deck = "\n".join([
        f"* {kind} of A at {offset:.4f} ns", *dk.header(TYP, target), ".options reltol=1e-3", "vdd vdd 0 1.2",
        f"vclk clk 0 {pwl(edges)}", *(f"v{pin.lower()} {pin.lower()} 0 {pwl(sources[pin])}" for pin in "ABC"),
        "x1 y a b c clk vdd 0 wv_majnp_1", "cload y 0 1f", measure, f".tran 1p {end + 0.05:.2f}n 0 5p", ".end", ""])
    return dk.run_deck(dk.Deck("plain", deck, ["y"]), folder)["y"] > 0.12


def bisected(target, folder, kind, state, code, slews, steps=11):
    safe, unsafe = 1.0, -1.0
    for step in range(steps):
        middle = (safe + unsafe) / 2
        if plain_run(target, folder / f"{step}", kind, middle, state, code, *slews):
            unsafe = middle
        else:
            safe = middle
    return safe


@pytest.mark.parametrize("kind, side, mild", [("setup", {"B": 1, "C": 0}, {"A": 1, "B": 0, "C": 1}),
                                              ("hold", {"B": 0, "C": 1}, {"A": 0, "B": 0, "C": 1})])
def test_search_agrees_with_a_plain_bisection_from_the_same_cycle(tmp_path, monkeypatch, kind, side, mild):
    target = schematic(tmp_path / "wv_majnp_1.spice")
    # the code point and the far corner lie off the diagonal, so exchanged slews show
    monkeypatch.setattr(co, "DATA_SLEWS", (0.02, 1.0))
    monkeypatch.setattr(co, "CLOCK_SLEWS", (1.0, 0.02))
    monkeypatch.setattr(co, "CODE_POINT", (0, 0))
    item = next(item for item in co.searches(target, TYP) if item.pin == "A" and item.kind == kind)
    co.run_searches([(item, tmp_path / "search")], 2)
    rows = co.table(item)
    sides = [{pin: item.states[k][pin] for pin in "BC"} for k in range(2)]
    found = {}
    for i, j in ((0, 0), (1, 1)):
        slews = (co.DATA_SLEWS[i], co.CLOCK_SLEWS[j])
        for k in range(2):
            found[(i, j, k)] = bisected(target, tmp_path / f"{i}{j}_{k}", kind, sides[k], item.code(item.chosen[k]), slews)
        plain = max(found[(i, j, k)] for k in range(2))
        first = co.first_offsets(item, (i, j), co.FIRST_OFFSETS)
        width = (first[-1] - first[0]) / (co.FIRST_OFFSETS - 1) / (co.LAST_OFFSETS + 1)
        # the search publishes the working end of its bracket; the two step controls differ by up to 2 ps
        assert plain <= rows[i][j] + 0.002, (slews, rows[i][j], plain)
        assert rows[i][j] - plain < width + 0.003, (slews, rows[i][j], plain)

    # at the code point, a milder preceding code of one side state needs clearly less than its worst one
    k = sides.index(side)
    milder = bisected(target, tmp_path / "mild", kind, side, mild, (0.02, 1.0))
    number = next(number for number in item.codes() if item.code(number) == mild)
    apart = (found[(0, 0, k)] - milder > 0.01
             and co.bracket(item, (k, 0, 0, number))[1] <= co.bracket(item, (k, 0, 0, item.chosen[k]))[0])
    assert apart != (f"library:miss:np_code_spread_{kind}" in pending_keys()), (
        item.code(item.chosen[k]), found[(0, 0, k)], milder)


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
