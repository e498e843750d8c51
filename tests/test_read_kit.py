import importlib.util
import json
import random
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]

spec = importlib.util.spec_from_file_location("read_kit", ROOT / "template" / "read_kit.py")
read_kit = importlib.util.module_from_spec(spec)
spec.loader.exec_module(read_kit)

HEIGHT = 3780
SITE = 480


# kit-like cells

def draw_cell(layout, name, width=4 * SITE, height=HEIGHT, nwell_bottom=1750, psd_bottom=1760,
              pin_right=620, ntap=True):
    cell = layout.create_cell(name)

    def box(layer, left, bottom, right, top):
        cell.shapes(layout.layer(*read_kit.LAYERS[layer])).insert(db.Box(left, bottom, right, top))

    def label(text, x, y):
        shape = db.Text(text, x, y)
        shape.size = 200
        cell.shapes(layout.layer(*read_kit.LAYERS["Metal1.text"])).insert(shape)

    box("prBoundary", 0, 0, width, height)

    # rails and tap strips
    for y, net in ((0, "VSS"), (height, "VDD")):
        box("Metal1", 0, y - 220, width, y + 220)
        box("Metal1.pin", 0, y - 220, width, y + 220)
        label(net, width // 2, y)
        if net == "VDD" and not ntap:
            continue
        box("Activ", 0, y - 150, width, y + 150)
        for x in range(160, width, SITE):
            box("Cont", x, y - 80, x + 160, y + 80)

    # wells and implants
    box("pSD", -70, -180, width + 70, 180)
    box("pSD", -70, psd_bottom, width + 70, height - 180)
    box("NWell", -240, nwell_bottom, width + 240, height + 390)

    # one transistor pair and its input
    box("Activ", 300, 590, width - 300, 1330)
    box("Activ", 300, 2060, width - 300, 3180)
    box("GatPoly", 640, 410, 770, 3360)
    box("Metal1", 330, 1470, pin_right, 1900)
    box("Metal1.pin", 330, 1470, pin_right, 1900)
    label("A", 450, 1620)
    return cell


def write_lef(path, names):
    lines = ["VERSION 5.7 ;", "SITE CoreSite", "  CLASS CORE ;", "  SIZE 0.48 BY 3.78 ;", "END CoreSite", ""]
    for name in names:
        lines += [f"MACRO {name}", "  CLASS CORE ;",
                  "  PIN A", "    DIRECTION INPUT ;", "  END A",
                  "  PIN VDD", "    DIRECTION INOUT ;", "  END VDD",
                  f"END {name}", ""]
    path.write_text("\n".join(lines))
    return path


def write_rules(path, drop=(), metal2_key="Mn_a"):
    table = {key: 0.2 for key in read_kit.RULE_KEYS if key != "M2_a"}
    table["grid"] = 0.005
    table[metal2_key] = 0.2
    for key in drop:
        table.pop(key, None)
    path.write_text(json.dumps({"drc_rules": table}))
    return path


def kit(folder, cells, lef_names=None):
    folder.mkdir(parents=True, exist_ok=True)
    layout = db.Layout()
    layout.dbu = 0.001
    for options in cells:
        draw_cell(layout, **options)
    gds = folder / "nokit_cells.gds"
    layout.write(str(gds))
    names = lef_names if lef_names is not None else [options["name"] for options in cells]
    return gds, write_lef(folder / "nokit.lef", names), write_rules(folder / "rules.json")


def read_all_orders(tmp_path, cells):
    """render the template for both creation orders and both cells= orders"""
    names = [options["name"] for options in cells]
    results = []
    for index, order in enumerate((cells, cells[::-1])):
        gds, lef, rules = kit(tmp_path / f"order{index}", order)
        for selection in (None, names, names[::-1]):
            results.append(read_kit.read_kit(gds, [lef], rules, selection))
    return results


# majority and ties

@pytest.mark.parametrize("first, second", [(1750, 1600), (1600, 1750)])
def test_nwell_tie_goes_to_first_cell_name(tmp_path, first, second):
    cells = [{"name": "row_a", "nwell_bottom": first}, {"name": "row_b", "nwell_bottom": second}]
    results = read_all_orders(tmp_path, cells)
    assert all(read_kit.render(result) == read_kit.render(results[0]) for result in results)
    assert results[0]["nwell"]["bottom"] == {
        "value": first / 1000, "count": 1, "exceptions": [{"cell": "row_b", "value": second / 1000}]}


@pytest.mark.parametrize("odd, common", [(1600, 1750), (1750, 1600)])
def test_nwell_majority_beats_name(tmp_path, odd, common):
    cells = [{"name": "row_a", "nwell_bottom": odd},
             {"name": "row_b", "nwell_bottom": common},
             {"name": "row_c", "nwell_bottom": common}]
    results = read_all_orders(tmp_path, cells)
    assert all(read_kit.render(result) == read_kit.render(results[0]) for result in results)
    assert results[0]["nwell"]["bottom"] == {
        "value": common / 1000, "count": 2, "exceptions": [{"cell": "row_a", "value": odd / 1000}]}
    assert results[0]["nwell"]["top"]["value"] == 4.17
    assert results[0]["nwell"]["side_overhang"]["value"] == 0.24


def test_nwell_tie_between_groups_goes_to_first_cell_name(tmp_path):
    cells = [{"name": "row_a", "nwell_bottom": 1600}, {"name": "row_b", "nwell_bottom": 1750},
             {"name": "row_c", "nwell_bottom": 1750}, {"name": "row_d", "nwell_bottom": 1600}]
    results = read_all_orders(tmp_path, cells)
    assert all(read_kit.render(result) == read_kit.render(results[0]) for result in results)
    assert results[0]["nwell"]["bottom"] == {
        "value": 1.6, "count": 2,
        "exceptions": [{"cell": "row_b", "value": 1.75}, {"cell": "row_c", "value": 1.75}]}


@pytest.mark.parametrize("first, second", [(1760, 1600), (1600, 1760)])
def test_psd_tie_goes_to_first_cell_name(tmp_path, first, second):
    cells = [{"name": "row_a", "psd_bottom": first}, {"name": "row_b", "psd_bottom": second}]
    results = read_all_orders(tmp_path, cells)
    assert all(read_kit.render(result) == read_kit.render(results[0]) for result in results)
    assert results[0]["psd"]["bottom"] == {
        "value": first / 1000, "count": 1, "exceptions": [{"cell": "row_b", "value": second / 1000}]}


@pytest.mark.parametrize("odd, common", [(1600, 1760), (1760, 1600)])
def test_psd_majority_beats_name(tmp_path, odd, common):
    cells = [{"name": "row_a", "psd_bottom": odd},
             {"name": "row_b", "psd_bottom": common},
             {"name": "row_c", "psd_bottom": common}]
    results = read_all_orders(tmp_path, cells)
    assert all(read_kit.render(result) == read_kit.render(results[0]) for result in results)
    psd = results[0]["psd"]
    assert psd["bottom"] == {
        "value": common / 1000, "count": 2, "exceptions": [{"cell": "row_a", "value": odd / 1000}]}
    assert psd["top"]["value"] == 3.6
    assert psd["side_overhang"]["value"] == 0.07
    assert (psd["tap"]["bottom"]["value"], psd["tap"]["top"]["value"]) == (-0.18, 0.18)


# measured template

def test_kit_like_cell_is_measured(tmp_path):
    template = read_kit.read_kit(*kit(tmp_path, [{"name": "row_a"}]))
    assert list(template)[0] == "generator"
    assert template["cells"] == ["row_a"] and template["cells_read"] == 1
    assert template["site"] == {"name": "CoreSite", "width": 0.48, "height": 3.78,
                                "cells_on_sites": 1, "exceptions": []}
    assert template["rails"]["width"]["value"] == 0.44
    assert (template["rails"]["vss_y"]["value"], template["rails"]["vdd_y"]["value"]) == (0.0, 3.78)
    assert template["rails"]["span"]["value"] == "full"
    taps = template["taps"]
    assert taps["ptap"]["active_y"]["value"] == [-0.15, 0.15]
    assert taps["ntap"]["active_y"]["value"] == [3.63, 3.93]
    assert taps["ptap"]["cont_pitch"]["value"] == 0.48
    assert taps["ptap"]["cont_first_x"]["value"] == 0.16
    assert taps["ptap"]["cont_size"]["value"] == 0.16
    assert taps["both_strips"]["value"] == "ptap and ntap"
    assert template["pins"]["label_size"]["value"] == 0.2
    assert template["pins"]["access_grid"]["share"] == 1.0
    assert template["rules"]["M2_a"] == 0.2 and template["rule_sources"] == {"M2_a": "Mn_a"}
    assert template["cells_without_devices"] == []


def test_metal2_rule_taken_directly_when_present(tmp_path):
    gds, lef, _ = kit(tmp_path, [{"name": "row_a"}])
    rules = write_rules(tmp_path / "direct.json", metal2_key="M2_a")
    assert read_kit.read_kit(gds, [lef], rules)["rule_sources"] == {}


def test_cell_just_off_the_site_grid(tmp_path):
    template = read_kit.read_kit(*kit(tmp_path, [{"name": "row_a"}, {"name": "row_b", "width": 4 * SITE + 5}]))
    assert template["site"]["cells_on_sites"] == 1
    assert template["site"]["exceptions"] == [{"cell": "row_b", "value": 1.925}]


def test_cell_just_over_the_row_height_is_left_out(tmp_path):
    template = read_kit.read_kit(*kit(tmp_path, [{"name": "row_a"}, {"name": "row_b", "height": HEIGHT + 5}]))
    assert template["cells"] == ["row_a"]
    assert template["cells_left_out"] == [{"cell": "row_b", "reason": "height 3.785 is not the site height"}]


@pytest.mark.parametrize("right, state", [(SITE, "on grid"), (SITE - 5, "off grid")])
def test_pin_access_at_the_grid_line(tmp_path, right, state):
    template = read_kit.read_kit(*kit(tmp_path, [{"name": "row_a", "pin_right": right}]))
    grid = template["pins"]["access_grid"]
    assert grid["input_pins"] == 1
    if state == "on grid":
        assert (grid["on_grid"], grid["exceptions"]) == (1, [])
    else:
        assert grid["on_grid"] == 0
        assert grid["exceptions"] == [{"cell": "row_a", "pin": "A", "value": "off grid"}]


def test_cell_without_ntap_strip_is_an_exception(tmp_path):
    template = read_kit.read_kit(*kit(tmp_path, [{"name": "row_a"}, {"name": "row_b", "ntap": False},
                                                 {"name": "row_c"}]))
    strips = template["taps"]["both_strips"]
    assert (strips["value"], strips["count"]) == ("ptap and ntap", 2)
    assert strips["exceptions"] == [{"cell": "row_b", "value": "ptap"}]


# failures

def test_missing_cell_fails(tmp_path):
    gds, lef, rules = kit(tmp_path, [{"name": "row_a"}])
    with pytest.raises(read_kit.ReadKitError, match="nokit_missing_1"):
        read_kit.read_kit(gds, [lef], rules, cells=["nokit_missing_1"])


@pytest.mark.parametrize("content", ["random", "random after header", "truncated", "empty"])
def test_garbled_gds_fails(tmp_path, content):
    gds, lef, rules = kit(tmp_path, [{"name": "row_a"}])
    noise = random.Random(7).randbytes(4096)
    data = {
        "random": noise,
        "random after header": read_kit.GDS_MAGIC + noise,
        "truncated": gds.read_bytes()[:300],
        "empty": b"",
    }[content]
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(data)
    with pytest.raises(read_kit.ReadKitError, match="garbled.gds"):
        read_kit.read_kit(garbled, [lef], rules)


def test_missing_gds_fails(tmp_path):
    _, lef, rules = kit(tmp_path, [{"name": "row_a"}])
    with pytest.raises(read_kit.ReadKitError, match="cannot open GDS"):
        read_kit.read_kit(tmp_path / "absent.gds", [lef], rules)


@pytest.mark.parametrize("drop, missing", [(["Cnt_a"], "Cnt_a"), (["Mn_a"], "M2_a")])
def test_missing_rule_key_fails(tmp_path, drop, missing):
    gds, lef, _ = kit(tmp_path, [{"name": "row_a"}])
    rules = write_rules(tmp_path / "short.json", drop=drop)
    with pytest.raises(read_kit.ReadKitError, match=f"has no {missing}"):
        read_kit.read_kit(gds, [lef], rules)


def test_missing_rules_file_fails(tmp_path):
    gds, lef, _ = kit(tmp_path, [{"name": "row_a"}])
    with pytest.raises(read_kit.ReadKitError, match="cannot open rules"):
        read_kit.read_kit(gds, [lef], tmp_path / "absent.json")


def test_lef_without_site_fails(tmp_path):
    gds, lef, rules = kit(tmp_path, [{"name": "row_a"}])
    lef.write_text(lef.read_text().replace("SITE CoreSite", "SITE nokit_site").replace("END CoreSite", "END nokit_site"))
    with pytest.raises(read_kit.ReadKitError, match="no SITE CoreSite"):
        read_kit.read_kit(gds, [lef], rules)


def test_no_row_cell_fails(tmp_path):
    gds, lef, rules = kit(tmp_path, [{"name": "row_a", "height": HEIGHT + 5}])
    with pytest.raises(read_kit.ReadKitError, match="no row cell"):
        read_kit.read_kit(gds, [lef], rules)


def test_cell_without_macro_fails(tmp_path):
    gds, lef, rules = kit(tmp_path, [{"name": "row_a"}], lef_names=[])
    with pytest.raises(read_kit.ReadKitError, match="row_a has no MACRO"):
        read_kit.read_kit(gds, [lef], rules)


def test_main_reports_failure_on_stderr(tmp_path, capsys):
    gds, lef, rules = kit(tmp_path, [{"name": "row_a"}])
    out = tmp_path / "template.json"
    status = read_kit.main(["--gds", str(gds), "--lef", str(lef), "--rules", str(rules),
                            "--cells", "nokit_missing_1", "--out", str(out)])
    assert status == 1
    assert "nokit_missing_1" in capsys.readouterr().err
    assert not out.exists()


def test_main_writes_reproducible_json(tmp_path):
    gds, lef, rules = kit(tmp_path, [{"name": "row_b"}, {"name": "row_a", "nwell_bottom": 1600}])
    texts = []
    for name in ("first.json", "second.json"):
        out = tmp_path / name
        assert read_kit.main(["--gds", str(gds), "--lef", str(lef), "--rules", str(rules), "--out", str(out)]) == 0
        texts.append(out.read_text())
    assert texts[0] == texts[1]
    assert texts[0].startswith('{\n "generator": "template/read_kit.py, do not edit",')
    assert texts[0].endswith("}\n")


# real kit

def test_committed_template_matches_the_kit():
    gds, lefs, rules = read_kit.default_paths()
    template = read_kit.read_kit(gds, lefs, rules)
    committed = (ROOT / "template" / "sg13g2.json").read_text()
    assert read_kit.render(template) == committed
    assert template["nwell"]["bottom"]["value"] == 1.75
    assert template["nwell"]["bottom"]["count"] > template["cells_read"] // 2
