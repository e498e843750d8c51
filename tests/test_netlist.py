import os
import random
import re
from pathlib import Path

import pytest

from wuvote.checks.netlist import NetlistError, parse_value, read_all, read_subckt

CASES = Path(__file__).parent / "cases" / "netlist"
KIT_CDL = (Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell"
           / "cdl" / "sg13g2_stdcell.cdl")


@pytest.mark.parametrize("text, value", [
    ("740.00n", 740e-9), ("1.12u", 1.12e-6), ("0.5um", 0.5e-6), ("1e-6", 1e-6),
    ("2meg", 2e6), ("3m", 3e-3), ("608.4f", 608.4e-15), ("1", 1), ("-2", -2),
])
def test_values_with_units(text, value):
    assert parse_value(text) == pytest.approx(value)
    assert type(parse_value(text)) is type(value)


def test_bad_value_is_refused():
    with pytest.raises(ValueError):
        parse_value("u740")


def test_simple_subcircuit():
    inverter = read_subckt(CASES / "good.cdl", "inv_small")
    assert inverter.ports == ("Y", "A", "VDD", "VSS")
    assert inverter.pininfo == {"A": "I", "Y": "O", "VDD": "B", "VSS": "B"}
    nmos, pmos = inverter.devices
    assert (nmos.name, nmos.kind, nmos.model) == ("MN0", "nmos", "sg13_lv_nmos")
    assert (nmos.drain, nmos.gate, nmos.source, nmos.bulk) == ("Y", "A", "VSS", "VSS")
    assert (nmos.w, nmos.l) == (0.74, 0.13)
    assert nmos.params == {"m": 1, "ng": 1}
    assert pmos.kind == "pmos" and pmos.w == 1.12
    assert inverter.nets() == ["A", "VDD", "VSS", "Y"]
    assert inverter.terminals("Y") == [("MN0", "d"), ("MP0", "d")]
    assert inverter.terminals("VSS") == [("MN0", "s"), ("MN0", "b")]


def test_continuations_comments_and_units():
    nand = read_subckt(CASES / "good.cdl", "nand_units")
    devices = {device.name: device for device in nand.devices}
    assert list(devices) == ["MP0", "MP1", "MN0", "MN1"]
    assert (devices["MP0"].w, devices["MP0"].l) == (0.5, 0.13)
    assert devices["MP0"].params["m"] == 2
    assert (devices["MP1"].w, devices["MP1"].l) == (1.0, 0.13)
    assert devices["MN0"].kind == "nmos" and devices["MN0"].model == "sg13_hv_nmos"
    assert devices["MN0"].l == 0.45
    assert devices["MN0"].params["ng"] == 2
    assert devices["MN0"].params["ad"] == pytest.approx(1.2e-12)
    assert nand.pininfo == {}
    assert nand.nets() == ["A", "B", "VDD", "VSS", "Y", "x1"]
    assert nand.terminals("x1") == [("MN0", "s"), ("MN1", "d")]


def test_read_all_and_case_of_names():
    found = read_all(CASES / "good.cdl")
    assert sorted(found) == ["fill_small", "inv_small", "nand_units"]
    assert read_subckt(CASES / "good.cdl", "NAND_UNITS").name == "nand_units"


def test_subcircuit_without_devices_but_with_ports():
    fill = read_subckt(CASES / "good.cdl", "fill_small")
    assert fill.devices == () and fill.nets() == ["VDD", "VSS"]


@pytest.mark.parametrize("case, message", [
    ("instance.cdl", r"line 2: subcircuit instance XI0 .*not supported"),
    ("missing_terminal.cdl", r"line 4: device MN0 is missing a terminal"),
    ("unknown_model.cdl", r"line 2: device MN0 has unknown model 'nokit_nmos'"),
    ("no_ends.cdl", r"subcircuit inv_small opened at line 1 has no \.ENDS"),
    ("empty.cdl", r"line 2: subcircuit nothing is empty"),
    ("garbled.cdl", r"line 3: element #%@! is not a transistor"),
    ("bad_value.cdl", r"line 2: w=740 m is not a plausible size"),
])
def test_broken_decks(case, message):
    with pytest.raises(NetlistError, match=message):
        read_all(CASES / case)


def test_missing_file():
    with pytest.raises(NetlistError, match=r"nokit\.cdl does not exist"):
        read_subckt(CASES / "nokit.cdl", "inv_small")


def test_missing_subcircuit():
    with pytest.raises(NetlistError, match=r"subcircuit nokit_inv not found in .*good\.cdl"):
        read_subckt(CASES / "good.cdl", "nokit_inv")


def test_binary_file_is_garbled(tmp_path):
    path = tmp_path / "noise.cdl"
    path.write_bytes(random.Random(7).randbytes(2048))
    with pytest.raises(NetlistError, match="garbled"):
        read_all(path)


def test_kit_library_reads_whole():
    text = KIT_CDL.read_text()
    declared = re.findall(r"^\.SUBCKT\s+(\S+)", text, flags=re.MULTILINE | re.IGNORECASE)
    found = read_all(KIT_CDL)
    assert sorted(found) == sorted(declared)
    for name in declared:
        subckt = read_subckt(KIT_CDL, name)
        assert subckt.ports
        for device in subckt.devices:
            assert device.kind in ("nmos", "pmos")
            assert device.w > 0 and device.l > 0


def test_kit_cell_contents():
    o21ai = read_subckt(KIT_CDL, "sg13g2_o21ai_1")
    assert o21ai.ports == ("Y", "A1", "A2", "B1", "VDD", "VSS")
    assert o21ai.terminals("net1") == [("MN0", "d"), ("MN2", "d"), ("MN1", "s")]
    assert {device.l for device in o21ai.devices} == {0.15}
    antenna = read_subckt(KIT_CDL, "sg13g2_antennanp")
    assert [diode.name for diode in antenna.diodes] == ["DD1", "DD0"]
    assert antenna.nets() == ["A", "VDD", "VSS"]
