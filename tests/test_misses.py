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
