import pytest

from wuvote import build, netlist, template
from wuvote.place import devices_of

CELL = "wv_maj3i_1"


@pytest.fixture(scope="session")
def grid():
    return template.load()


@pytest.fixture(scope="session")
def stage():
    """Devices and pins of the one stage of wv_maj3i_1, from its sources."""
    source = build.read_source(CELL)
    subckt = netlist.read_subckt(build.ROOT / source["schematic"], CELL)
    pmos, nmos = devices_of(subckt, source["stage"][0]["devices"])
    return pmos, nmos, source["inputs"] + source["outputs"]
