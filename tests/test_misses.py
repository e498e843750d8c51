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
