import os
from pathlib import Path

from wuvote.checks import connect

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell"


def pending_keys():
    return {line.split()[0] for line in (ROOT / "signoff" / "pending").read_text().splitlines()
            if line.strip() and not line.startswith("#")}


def test_diode_cell_miss_is_listed_while_it_fails():
    # connect.py extracts no diodes, so the kit's antenna cell cannot match its CDL
    report = connect.check(KIT / "gds" / "sg13g2_stdcell.gds", KIT / "cdl" / "sg13g2_stdcell.cdl", "sg13g2_antennanp")
    assert report.ok != ("library:miss:connect_diodes" in pending_keys())


def test_reset_flip_flop_probe_builds_and_connects_unless_listed(tmp_path):
    from wuvote.generator import build

    try:
        summary = build.build("probe_dfrq", tmp_path, ROOT, folder="tests/cases/generator")
    except build.BuildError as error:
        assert "no routable order" in str(error)
        routed = False
    else:
        report = (tmp_path / "connect" / "probe_dfrq.txt").read_text()
        assert report.startswith("PASS probe_dfrq") and summary["sites"] <= 27
        routed = True
    assert routed != ("library:miss:build_probe_dfrq" in pending_keys())


def metal1_notches(gds):
    """Places where the merged Metal1 of a drawn cell is closer to itself than the kit's M1.b."""
    import klayout.db as db

    from wuvote.generator import template

    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    metal1 = db.Region(top.begin_shapes_rec(layout.find_layer(8, 0)))
    space = template.load().rules["M1_b"]
    return list(metal1.space_check(space).each()) + list(metal1.notch_check(space).each())


def test_metal1_notch_check_finds_a_slot(tmp_path):
    import klayout.db as db

    layout = db.Layout()
    top = layout.create_cell("slot")
    metal1 = layout.layer(8, 0)
    for box in (db.Box(0, 0, 160, 600), db.Box(255, 0, 415, 600), db.Box(0, 600, 415, 760)):
        top.shapes(metal1).insert(box)
    layout.write(str(tmp_path / "slot.gds"))
    assert metal1_notches(tmp_path / "slot.gds")
    top.shapes(metal1).insert(db.Box(160, 0, 255, 600))
    layout.write(str(tmp_path / "filled.gds"))
    assert not metal1_notches(tmp_path / "filled.gds")


def test_narrow_keeper_inverter_routes_without_a_metal1_notch_unless_listed(tmp_path):
    from wuvote.generator import build

    build.build("notch_majnp", tmp_path, ROOT, folder="tests/cases/generator")
    clean = not metal1_notches(tmp_path / "gds" / "notch_majnp.gds")
    assert clean != ("library:miss:router_notch" in pending_keys())
