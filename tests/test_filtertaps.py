from pathlib import Path

import pytest

from wuvote.characteriser import decks
from wuvote.studies import filtertaps
from wuvote.studies.filtertaps import FilterTapsError, Point, Result

ROOT = Path(__file__).resolve().parent.parent
# ngspice output of the sweep's 0.3 um point at typ, from a run on the working tree on top of d89e142
FIXTURES = ROOT / "tests" / "fixtures" / "filtertaps"
CASES = ROOT / "tests" / "cases" / "filtertaps"
CELL = "wv_filtw1_1"
# a light load at typ and a heavy one at slow, where the least and the greatest widths fall
CORNERS = [decks.Corner("typ_1p20V_25C", "tt", 1.2, 25), decks.Corner("slow_1p08V_125C", "ss", 1.08, 125)]
CONDITIONS = [filtertaps.Condition(CORNERS[0], 1), filtertaps.Condition(CORNERS[1], 100)]
TYP, SLOW = (case.name for case in CONDITIONS)
WINDOW = (200.0, 500.0)
FULL = (640, 940)


def result(length, typ_high, typ_low, slow_high, slow_low, widths=FULL):
    found = {TYP: {"high": typ_high, "low": typ_low}, SLOW: {"high": slow_high, "low": slow_low}}
    # the choice reads the extracted estimates, here equal to the schematic widths
    return Result(Point(length, *widths), found, predicted=found)


def run_folder(tmp_path, fixture, change=None):
    text = (FIXTURES / fixture).read_text()
    (tmp_path / "ngspice.out").write_text(change(text) if change else text)
    return tmp_path


# margins and choice

def test_margins_take_the_least_and_greatest_of_any_corner_and_sense():
    # the least width sits in a different corner and sense each time
    for widths in ((240, 250, 380, 370), (250, 240, 370, 380), (380, 370, 240, 250), (370, 380, 250, 240)):
        lower, upper = filtertaps.margins(result(300, *widths).widths, WINDOW)
        assert lower == pytest.approx(240 / 200)
        assert upper == pytest.approx(500 / 380)


def test_margins_in_either_corner_order():
    first = result(300, 240, 250, 380, 370)
    second = Result(first.point, dict(reversed(list(first.widths.items()))))
    assert filtertaps.margins(first.widths, WINDOW) == filtertaps.margins(second.widths, WINDOW)


def test_choice_takes_the_larger_smaller_margin_in_either_order():
    # a has margins 1.20 and 1.30, b has 1.25 and 1.16: a has the larger smaller margin
    a = result(300, 240, 241, 384, 380)
    b = result(310, 250, 252, 430, 420)
    for order in ([a, b], [b, a]):
        assert filtertaps.choose(order, WINDOW) is a


def test_tie_goes_to_the_larger_other_margin_then_the_shorter_length():
    a = result(300, 240, 240, 400, 400)
    b = result(310, 240, 240, 390, 390)
    c = result(320, 240, 240, 390, 390)
    for order in ([a, b, c], [c, b, a], [b, c, a]):
        assert filtertaps.choose(order, WINDOW) is b


def test_point_just_past_the_minimum_is_not_chosen():
    past = result(290, 199.9, 260, 300, 300)
    holding = result(300, 201, 201, 495, 495)
    for order in ([past, holding], [holding, past]):
        assert filtertaps.choose(order, WINDOW) is holding


def test_point_just_past_the_maximum_is_not_chosen():
    past = result(330, 400, 400, 500.1, 450)
    holding = result(300, 201, 201, 495, 495)
    for order in ([past, holding], [holding, past]):
        assert filtertaps.choose(order, WINDOW) is holding


def test_point_at_both_limits_holds():
    edge = result(300, 200, 210, 500, 490)
    assert filtertaps.choose([edge], WINDOW) is edge


def test_no_point_holding_the_window_fails():
    with pytest.raises(FilterTapsError, match="no swept point keeps the rejected width within 200 to 500 ps"):
        filtertaps.choose([result(290, 199.9, 260, 300, 300), result(330, 400, 400, 500.1, 450)], WINDOW)


def test_length_off_the_grid_fails():
    # 0.315 um puts the gate edges off the 5 nm grid, which the generator refuses
    with pytest.raises(FilterTapsError, match="315 nm is not a multiple of 10 nm"):
        filtertaps.choose([result(315, 240, 240, 380, 380)], WINDOW)


def test_point_without_extracted_estimates_fails():
    bare = Result(Point(320, *FULL), {TYP: {"high": 250, "low": 250}})
    with pytest.raises(FilterTapsError, match="no widths scaled to the extracted cell"):
        filtertaps.choose([bare], WINDOW)


def filter_of(results):
    item = filtertaps.Filter(CELL, "filtw1", "", [], Point(320, 640, 940), WINDOW)
    item.results = results
    return item


def schematic_result(length, *widths):
    found = result(length, *widths)
    found.predicted = None
    found.schematic = length == 320
    return found


def test_estimates_scale_each_corner_and_sense_by_the_drawn_cell():
    drawn = {TYP: {"high": 240.0, "low": 250.0}, SLOW: {"high": 390.0, "low": 380.0}}
    own = schematic_result(320, 250, 250, 400, 400)
    longer = schematic_result(330, 260, 270, 410, 420)
    ratios = filtertaps.predict(filter_of([longer, own]), drawn)
    assert ratios[TYP] == {"high": 0.96, "low": 1.0}
    assert ratios[SLOW] == {"high": 0.975, "low": 0.95}
    assert own.predicted == drawn
    assert longer.predicted[TYP]["high"] == pytest.approx(260 * 0.96)
    assert longer.predicted[SLOW]["low"] == pytest.approx(420 * 0.95)


def test_the_estimate_can_move_the_choice():
    # on the schematic 0.33 um has the larger smaller margin (1.2755 against 1.25); the drawn cell
    # rejects 10% longer pulses at typ, which lifts both lower margins past the upper ones, and
    # 0.32 um keeps the larger upper margin (1.3158 against 1.2755)
    drawn = {TYP: {"high": 275.0, "low": 275.0}, SLOW: {"high": 380.0, "low": 380.0}}
    own = schematic_result(320, 250, 250, 380, 380)
    longer = schematic_result(330, 262, 262, 392, 392)
    for order in ([own, longer], [longer, own]):
        filtertaps.predict(filter_of(order), drawn)
        assert filtertaps.choose(order, WINDOW) is own
    assert min(filtertaps.margins(own.widths, WINDOW)) < min(filtertaps.margins(longer.widths, WINDOW))


def test_estimates_without_the_schematic_point_fail():
    with pytest.raises(FilterTapsError, match="0 swept points are the schematic's"):
        filtertaps.predict(filter_of([schematic_result(330, 260, 270, 410, 420)]), {})


def test_estimates_without_a_corner_of_the_drawn_cell_fail():
    drawn = {TYP: {"high": 240.0, "low": 250.0}}
    with pytest.raises(FilterTapsError, match=f"no extracted width at {SLOW}"):
        filtertaps.predict(filter_of([schematic_result(320, 250, 250, 400, 400)]), drawn)


def test_missing_drawn_netlist_fails(tmp_path):
    with pytest.raises(FilterTapsError, match="no extracted netlist of wv_filtw1_1"):
        filtertaps.drawn_netlist(tmp_path, CELL)
    (tmp_path / "extracted" / f"{CELL}.spice").mkdir(parents=True)
    with pytest.raises(FilterTapsError, match="no extracted netlist of wv_filtw1_1"):
        filtertaps.drawn_netlist(tmp_path, CELL)


def test_conditions_take_every_load_at_every_corner():
    cases = filtertaps.conditions(CORNERS)
    assert [case.name for case in cases] == ["typ_1p20V_25C_1fF", "typ_1p20V_25C_100fF",
                                             "slow_1p08V_125C_1fF", "slow_1p08V_125C_100fF"]
    assert [case.label for case in cases] == ["typ_1ff", "typ_100ff", "slow_1ff", "slow_100ff"]
    assert cases[3].text == "slow 100 fF"


def test_loads_are_the_ends_of_the_bench_loads():
    bench = filtertaps.filtbench()
    assert filtertaps.LOADS_FF == (bench.LOADS_FF[0], bench.LOADS_FF[-1])


def test_each_run_of_a_point_or_of_the_drawn_cell_takes_its_load(tmp_path):
    build = tmp_path / "build"
    (build / "extracted").mkdir(parents=True)
    (build / "extracted" / f"{CELL}.spice").write_text("")
    item = filtertaps.read_filter(CELL)
    runs = filtertaps.plan([item], filtertaps.conditions(CORNERS), tmp_path / "out", build)
    drawn = [entry for entry in runs if entry[3] == "drawn"]
    assert [entry[2].name for entry in drawn] == [case.name for case in filtertaps.conditions(CORNERS)]
    assert all(entry[5] == build / "extracted" / f"{CELL}.spice" for entry in drawn)
    points = len(filtertaps.points(CELL, item.schematic))
    assert sum(entry[3] == "widths" for entry in runs) == 4 * points
    assert sum(entry[3] == "charge" for entry in runs) == points


def test_window_is_read_from_the_limits():
    assert filtertaps.window("filtw1") == WINDOW
    assert filtertaps.window("filtw2") == (500.0, 1200.0)


def test_window_without_its_maximum_fails(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[[spec]]\nname = "a"\nfigure = "filtw1.width_ps"\nmin = 200\n')
    with pytest.raises(FilterTapsError, match="gives 1 min and 0 max rows for filtw1.width_ps"):
        filtertaps.window("filtw1", path)


# sweep output

def test_widths_of_a_run_of_the_bench(tmp_path):
    found = filtertaps.widths_of(run_folder(tmp_path, "filtw1_l300_typ.out"))
    assert found == {"high": 241.162, "low": 240.808}


def test_missing_sweep_output_fails(tmp_path):
    with pytest.raises(FilterTapsError, match="no sweep output at"):
        filtertaps.widths_of(tmp_path)


def test_empty_sweep_output_fails(tmp_path):
    with pytest.raises(FilterTapsError, match="is empty"):
        filtertaps.widths_of(run_folder(tmp_path, "filtw1_l300_typ.out", lambda text: "\n"))


def test_truncated_sweep_output_fails(tmp_path):
    def cut(text):
        return text[:text.rindex("filtbench begin")]
    with pytest.raises(FilterTapsError, match="13 steps where the bench makes 14"):
        filtertaps.widths_of(run_folder(tmp_path, "filtw1_l300_typ.out", cut))


def test_garbled_number_in_the_sweep_output_fails(tmp_path):
    with pytest.raises(FilterTapsError):
        filtertaps.widths_of(run_folder(tmp_path, "filtw1_l300_typ.out",
                                        lambda text: text.replace("high_ps = 775", "high_ps = 7x5", 1)))


def test_tap_input_of_a_run(tmp_path):
    # (6.82530 + 6.83138) / 2 fC over 1.2 V
    assert filtertaps.input_ff(run_folder(tmp_path, "charge_l300_typ.out"), 1.2) == pytest.approx(5.690283)


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("fall_charge", "other_charge"), "no fall_charge was measured"),
    (lambda text: text.replace("-6.82530e-15", "failed"), "rise_charge is 'failed', not a number"),
    (lambda text: text + "rise_charge = 1e-15\n", "rise_charge is printed twice")])
def test_garbled_tap_input_fails(tmp_path, change, message):
    with pytest.raises(FilterTapsError, match=message):
        filtertaps.input_ff(run_folder(tmp_path, "charge_l300_typ.out", change), 1.2)


# netlists

def schematic():
    # the cell as drawn at d89e142, so that a new tap length leaves these cases alone
    return (CASES / f"{CELL}.cdl").read_text()


def devices():
    return filtertaps.tap_devices({"stage": [{"name": "tap1", "devices": ["MN10", "MP10", "MN11", "MP11"]},
                                             {"name": "tap2", "devices": ["MN20", "MP20", "MN21", "MP21"]}]}, CELL)


def test_schematic_point_of_the_cell():
    assert filtertaps.schematic_point(schematic(), CELL, devices()) == Point(300, 640, 940)


def test_taps_of_two_lengths_fail():
    text = schematic().replace("MN21 D2 T2 VSS VSS sg13_lv_nmos m=1 w=0.64u l=0.3u",
                               "MN21 D2 T2 VSS VSS sg13_lv_nmos m=1 w=0.64u l=0.35u")
    with pytest.raises(FilterTapsError, match=r"not of one length \(300, 350 nm\)"):
        filtertaps.schematic_point(text, CELL, devices())


def test_resized_netlist_changes_the_taps_alone():
    text = filtertaps.resized(schematic(), CELL, devices(), Point(315, 320, 470))
    lines = {line.split()[0]: line for line in text.splitlines() if line.startswith("X")}
    assert lines["XMN10"] == "XMN10 T1 A VSS VSS sg13_lv_nmos m=1 w=0.32u l=0.315u ng=1"
    assert lines["XMP21"] == "XMP21 D2 T2 VDD VDD sg13_lv_pmos m=1 w=0.47u l=0.315u ng=1"
    assert lines["XMP0"] == "XMP0 YB A p1 VDD sg13_lv_pmos m=1 w=0.94u l=0.13u ng=1"
    assert len(lines) == 20 and not [line for line in text.splitlines() if line.startswith("M")]
    assert filtertaps.schematic_point(text.replace("XM", "M"), CELL, devices()) == Point(315, 320, 470)


def test_resized_netlist_without_a_tap_device_fails():
    text = "\n".join(line for line in schematic().splitlines() if not line.startswith("MP20"))
    with pytest.raises(FilterTapsError, match="tap device MP20 is not in the schematic"):
        filtertaps.resized(text, CELL, devices(), Point(315, 640, 940))


def test_continued_card_fails():
    text = schematic().replace("l=0.3u ng=1\nMP10", "l=0.3u\n+ ng=1\nMP10")
    with pytest.raises(FilterTapsError, match="continues a card, which is not read"):
        filtertaps.resized(text, CELL, devices(), Point(315, 640, 940))


def test_source_without_its_tap_stages_fails():
    with pytest.raises(FilterTapsError, match="has no stage tap2 with devices"):
        filtertaps.tap_devices({"stage": [{"name": "tap1", "devices": ["MN10"]}]}, CELL)


def test_sweep_holds_the_schematic_point_on_the_grid():
    for cell in filtertaps.CELLS:
        item = filtertaps.read_filter(cell)
        found = filtertaps.points(cell, item.schematic)
        assert item.schematic in found
        assert all(point.length % filtertaps.LENGTH_STEP_NM == 0 for point in found)
        assert any(point.n_width < item.schematic.n_width for point in found)


# reports

def test_rows_mark_the_chosen_point_once():
    item = filtertaps.Filter(CELL, "filtw1", "", [], Point(300, 640, 940), WINDOW)
    item.results = [schematic_result(300, 241.2, 240.8, 376.7, 376.7),
                    schematic_result(310, 249.3, 249.7, 389.8, 390.9)]
    item.results[0].schematic = True
    # the drawn cell rejects 4% shorter pulses at typ and 3% at slow than the schematic
    drawn = {TYP: {"high": 241.2 * 0.96, "low": 240.8 * 0.96}, SLOW: {"high": 376.7 * 0.97, "low": 376.7 * 0.97}}
    item.ratios = filtertaps.predict(item, drawn)
    filtertaps.choose(item.results, WINDOW).chosen = True
    text = filtertaps.csv_text([item], CONDITIONS)
    assert text.splitlines() == [
        "cell,length_um,n_width_um,p_width_um,typ_1ff_high_ps,typ_1ff_low_ps,slow_100ff_high_ps,slow_100ff_low_ps,"
        "typ_1ff_high_extracted_ps,typ_1ff_low_extracted_ps,slow_100ff_high_extracted_ps,"
        "slow_100ff_low_extracted_ps,"
        "lower_margin,upper_margin,typ_tap_input_ff,chosen",
        "wv_filtw1_1,0.3,0.64,0.94,241.2,240.8,376.7,376.7,231.6,231.2,365.4,365.4,1.156,1.368,,",
        "wv_filtw1_1,0.31,0.64,0.94,249.3,249.7,389.8,390.9,239.3,239.7,378.1,379.2,1.197,1.319,,yes"]
    page = filtertaps.markdown([item], CONDITIONS, "python -m wuvote.studies.filtertaps", "commit d89e142", "vm",
                               "ngspice-45")
    assert "it is not the point of the schematic. The schematic's point has margins of 1.156 and 1.368." in page
    assert ("The extracted over schematic widths of the drawn cell are 0.9600 (typ 1 fF high), 0.9600 (typ 1 fF "
            "low), 0.9700 (slow 100 fF high), 0.9700 (slow 100 fF low).") in page
    assert "Y is loaded with 1 fF and 100 fF" in " ".join(page.split())
    assert ("| 0.31 | 0.64 | 0.94 | 249.3 | 249.7 | 389.8 | 390.9 | 239.3 | 239.7 | 378.1 | 379.2 | 1.197 | 1.319 "
            "|  | chosen |") in page
    assert ("| 0.3 | 0.64 | 0.94 | 241.2 | 240.8 | 376.7 | 376.7 | 231.6 | 231.2 | 365.4 | 365.4 | 1.156 | 1.368 "
            "|  | schematic |") in page


def test_unknown_cell_fails(capsys):
    assert filtertaps.main(["wv_maj3i_1"]) == 1
    assert "no sweep is set for wv_maj3i_1" in capsys.readouterr().err


def test_failed_run_stops_the_sweep(monkeypatch):
    calls = []

    def run(entry):
        calls.append(entry)
        raise FilterTapsError(f"run {entry} failed")
    monkeypatch.setattr(filtertaps, "plan", lambda filters, cases, out, build: list(range(20)))
    monkeypatch.setattr(filtertaps, "run", run)
    with pytest.raises(FilterTapsError, match="run 0 failed"):
        filtertaps.sweep([], [], None, jobs=1)
    assert calls == [0]
