import os
import random
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from wuvote.connect import InputError, check

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell"
KIT_GDS = KIT / "gds" / "sg13g2_stdcell.gds"
KIT_CDL = KIT / "cdl" / "sg13g2_stdcell.cdl"

METAL1 = [(8, 0), (8, 2)]
ACTIV = [(1, 0)]


def copy_cell(name, path, *edits):
    source = db.Layout()
    source.read(str(KIT_GDS))
    target = db.Layout()
    target.dbu = source.dbu
    cell = target.create_cell(name)
    cell.copy_tree(source.cell(name))
    for edit in edits:
        edit(target, cell)
    target.write(str(path))
    return path


def cut(box, layers=METAL1):
    def edit(layout, cell):
        for layer, datatype in layers:
            shapes = cell.shapes(layout.layer(layer, datatype))
            kept = db.Region(shapes) - db.Region(box)
            for shape in [shape for shape in shapes.each() if not shape.is_text()]:
                shapes.erase(shape)
            shapes.insert(kept)
    return edit


def draw(box, layer=(8, 0)):
    def edit(layout, cell):
        cell.shapes(layout.layer(*layer)).insert(box)
    return edit


def label(text, x, y):
    def edit(layout, cell):
        cell.shapes(layout.layer(8, 25)).insert(db.Text(text, x, y))
    return edit


def cdl_with(tmp_path, old, new):
    text = KIT_CDL.read_text()
    assert text.count(old) == 1
    path = tmp_path / "changed.cdl"
    path.write_text(text.replace(old, new))
    return path


def run(*args):
    return subprocess.run([sys.executable, "-m", "wuvote.connect", *map(str, args)],
                          cwd=ROOT, capture_output=True, text=True)


# kit cells

@pytest.mark.parametrize("cell", ["sg13g2_inv_1", "sg13g2_nand2_1", "sg13g2_o21ai_1",
                                  "sg13g2_a21oi_1"])
def test_kit_cell_passes(cell):
    report = check(KIT_GDS, KIT_CDL, cell)
    assert report.ok, report.lines
    assert report.lines[0] == f"PASS {cell}"


def test_copied_cell_passes_with_names(tmp_path):
    gds = copy_cell("sg13g2_nand2_1", tmp_path / "nand2.gds")
    report = check(gds, KIT_CDL, "sg13g2_nand2_1")
    assert report.ok, report.lines
    assert report.nets == ["A", "B", "VDD", "VSS", "Y", "net1"]
    devices = {device.name: device for device in report.devices}
    assert sorted(devices) == ["MN0", "MN1", "MP0", "MP1"]
    assert devices["MN0"].gate == "A" and sorted(devices["MN0"].sd) == ["Y", "net1"]
    assert (devices["MN0"].w, devices["MN0"].l) == (0.74, 0.13)
    assert devices["MP1"].kind == "pmos" and devices["MP1"].bulk == "VDD"


def test_multi_finger_cell_passes():
    report = check(KIT_GDS, KIT_CDL, "sg13g2_nand2_2")
    assert report.ok, report.lines
    assert len(report.devices) == 8


# planted faults

def test_cut_output_names_y(tmp_path):
    gds = copy_cell("sg13g2_nand2_1", tmp_path / "cut.gds",
                    cut(db.Box(800, 1400, 1120, 1500)))
    report = check(gds, KIT_CDL, "sg13g2_nand2_1")
    assert not report.ok
    assert report.lines[0].startswith("FAIL sg13g2_nand2_1: net Y is split: MN0.d on")


def test_output_label_on_both_pieces(tmp_path):
    gds = copy_cell("sg13g2_nand2_1", tmp_path / "cut.gds",
                    cut(db.Box(800, 1400, 1120, 1500)), label("Y", 1470, 800))
    report = check(gds, KIT_CDL, "sg13g2_nand2_1")
    assert not report.ok
    assert report.lines[0] == "FAIL sg13g2_nand2_1: net Y is in 2 pieces"


def test_cut_inner_metal_names_net1(tmp_path):
    gds = copy_cell("sg13g2_o21ai_1", tmp_path / "cut.gds",
                    cut(db.Box(650, 1000, 900, 1300)))
    report = check(gds, KIT_CDL, "sg13g2_o21ai_1")
    assert not report.ok
    assert report.lines[0] == (
        "FAIL sg13g2_o21ai_1: inner net net1 of the schematic is split: "
        "MN2.d on the piece at (0.130, 0.570), MN0.d MN1.s on the piece at (1.190, 0.570)")


def test_gap_in_diffusion_names_net1(tmp_path):
    gds = copy_cell("sg13g2_nand2_1", tmp_path / "gap.gds",
                    cut(db.Box(920, 500, 1000, 1400), ACTIV))
    report = check(gds, KIT_CDL, "sg13g2_nand2_1")
    assert not report.ok
    assert "inner net net1 of the schematic is split" in report.lines[0]
    assert "MN1.d" in report.lines[0] and "MN0.s" in report.lines[0]


def test_bridge_between_ports_names_both(tmp_path):
    gds = copy_cell("sg13g2_nand2_1", tmp_path / "short.gds",
                    draw(db.Box(1090, 1600, 1270, 1700)))
    report = check(gds, KIT_CDL, "sg13g2_nand2_1")
    assert not report.ok
    assert report.lines[0].startswith("FAIL sg13g2_nand2_1: short between A and Y")


def test_bridge_to_inner_net_names_both(tmp_path):
    gds = copy_cell("sg13g2_o21ai_1", tmp_path / "short.gds",
                    draw(db.Box(700, 840, 880, 1060)))
    report = check(gds, KIT_CDL, "sg13g2_o21ai_1")
    assert not report.ok
    assert report.lines[0].startswith(
        "FAIL sg13g2_o21ai_1: short between VSS and inner net net1")


def test_contact_shorting_inner_net(tmp_path):
    gds = copy_cell("sg13g2_nand2_1", tmp_path / "short.gds",
                    draw(db.Box(880, 1080, 1040, 1240), (6, 0)))
    report = check(gds, KIT_CDL, "sg13g2_nand2_1")
    assert report.lines[0].startswith("FAIL sg13g2_nand2_1: short between Y and inner net net1")


def test_two_faults_open_port(tmp_path):
    gds = copy_cell("sg13g2_nand2_1", tmp_path / "two.gds",
                    cut(db.Box(800, 1400, 1120, 1500)), cut(db.Box(920, 500, 1000, 1400), ACTIV))
    report = check(gds, KIT_CDL, "sg13g2_nand2_1")
    assert report.lines[:2] == [
        "FAIL sg13g2_nand2_1: layout and schematic are not isomorphic: "
        "layout has 4 devices and 8 nets, schematic 4 devices and 6 nets",
        "net Y reaches 2 of its 3 terminals, so it is open"]


def test_two_faults_shorted_port(tmp_path):
    gds = copy_cell("sg13g2_nand2_1", tmp_path / "two.gds",
                    draw(db.Box(880, 1080, 1040, 1240), (6, 0)),
                    cut(db.Box(590, 500, 630, 1400), ACTIV))
    report = check(gds, KIT_CDL, "sg13g2_nand2_1")
    assert report.lines[:2] == [
        "FAIL sg13g2_nand2_1: layout and schematic are not isomorphic: "
        "layout has 4 devices and 6 nets, schematic 4 devices and 6 nets",
        "net Y reaches 5 terminals instead of 3, so it is shorted to another net"]


def test_missing_ntap_names_device(tmp_path):
    gds = copy_cell("sg13g2_inv_1", tmp_path / "notap.gds",
                    cut(db.Box(0, 3600, 1920, 3950), ACTIV))
    report = check(gds, KIT_CDL, "sg13g2_inv_1")
    assert not report.ok
    assert report.lines[0] == "FAIL sg13g2_inv_1: pmos at (0.715, 2.635) has no ntap in its NWell"


def test_missing_ptap_names_device(tmp_path):
    gds = copy_cell("sg13g2_inv_1", tmp_path / "notap.gds",
                    cut(db.Box(0, -200, 1920, 200), ACTIV))
    report = check(gds, KIT_CDL, "sg13g2_inv_1")
    assert report.lines[0] == ("FAIL sg13g2_inv_1: nmos at (0.715, 0.960) has no "
                               "substrate tap (ptap)")


def test_uncovered_contact_names_position(tmp_path):
    gds = copy_cell("sg13g2_inv_1", tmp_path / "bare.gds",
                    cut(db.Box(100, -300, 400, 300)))
    report = check(gds, KIT_CDL, "sg13g2_inv_1")
    assert report.lines[0] == ("FAIL sg13g2_inv_1: contact at (0.240, 0.000) is not "
                               "covered by Metal1")


def test_contact_over_gate_edge(tmp_path):
    gds = copy_cell("sg13g2_inv_1", tmp_path / "edge.gds",
                    draw(db.Box(600, 900, 760, 1060), (6, 0)),
                    draw(db.Box(560, 860, 800, 1100)))
    report = check(gds, KIT_CDL, "sg13g2_inv_1")
    assert report.lines[0] == ("FAIL sg13g2_inv_1: contact at (0.680, 0.980) lies over "
                               "both GatPoly and Activ")


def test_bent_gate(tmp_path):
    gds = copy_cell("sg13g2_inv_1", tmp_path / "bent.gds", draw(db.Box(780, 590, 900, 700), (5, 0)))
    report = check(gds, KIT_CDL, "sg13g2_inv_1")
    assert report.lines[0] == "FAIL sg13g2_inv_1: gate at (0.775, 0.960) is not a rectangle"


def test_gate_partly_in_psd(tmp_path):
    gds = copy_cell("sg13g2_inv_1", tmp_path / "implant.gds",
                    draw(db.Box(650, 590, 780, 800), (14, 0)))
    report = check(gds, KIT_CDL, "sg13g2_inv_1")
    assert report.lines[0].startswith(
        "FAIL sg13g2_inv_1: gate at (0.715, 0.960) is neither nmos nor pmos")


def test_labels_on_pin_layer_pass(tmp_path):
    def move_labels(layout, cell):
        texts = cell.shapes(layout.layer(8, 25))
        pins = cell.shapes(layout.layer(8, 2))
        for shape in list(texts.each()):
            pins.insert(shape.text)
        texts.clear()
    gds = copy_cell("sg13g2_inv_1", tmp_path / "pins.gds", move_labels)
    report = check(gds, KIT_CDL, "sg13g2_inv_1")
    assert report.ok, report.lines


def test_stray_label(tmp_path):
    gds = copy_cell("sg13g2_inv_1", tmp_path / "stray.gds", label("Y", 200, 2000))
    report = check(gds, KIT_CDL, "sg13g2_inv_1")
    assert report.lines[0] == "FAIL sg13g2_inv_1: label Y at (0.200, 2.000) lies on no Metal1 shape"


def test_swapped_inputs_are_not_isomorphic(tmp_path):
    def swap(layout, cell):
        shapes = cell.shapes(layout.layer(8, 25))
        for shape in list(shapes.each()):
            if shape.text_string in ("A", "B"):
                shape.text_string = "B" if shape.text_string == "A" else "A"
    gds = copy_cell("sg13g2_nand2_1", tmp_path / "swap.gds", swap)
    report = check(gds, KIT_CDL, "sg13g2_nand2_1")
    assert report.lines[0] == ("FAIL sg13g2_nand2_1: layout and schematic are not isomorphic: "
                               "layout has 4 devices and 6 nets, schematic 4 devices and 6 nets")


def test_missing_label_names_port(tmp_path):
    def drop_label(layout, cell):
        shapes = cell.shapes(layout.layer(8, 25))
        for shape in [shape for shape in shapes.each() if shape.text_string == "A"]:
            shapes.erase(shape)
    gds = copy_cell("sg13g2_inv_1", tmp_path / "nolabel.gds", drop_label)
    report = check(gds, KIT_CDL, "sg13g2_inv_1")
    assert report.lines[0] == "FAIL sg13g2_inv_1: port A has no label on Metal1"


def test_extra_device_is_counted(tmp_path):
    report = check(KIT_GDS, cdl_with(tmp_path,
                                     "MN0 Y A VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1\n"
                                     "MP0 Y A VDD VDD",
                                     "MN0 Y A VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1\n"
                                     "MN9 Y A VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1\n"
                                     "MP0 Y A VDD VDD"), "sg13g2_inv_1")
    assert report.lines[0] == ("FAIL sg13g2_inv_1: device count differs: layout has 1 nmos "
                               "and 1 pmos, schematic 2 nmos and 1 pmos")


# sizes

NAND2_MN0 = "MN0 Y A net1 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1"


@pytest.mark.parametrize("width, ok", [
    ("777.00n", False), ("703.00n", False),
    ("748.20n", False), ("731.80n", False),
    ("743.70n", True), ("736.30n", True),
])
def test_width_limit(tmp_path, width, ok):
    cdl = cdl_with(tmp_path, NAND2_MN0, NAND2_MN0.replace("w=740.00n", f"w={width}"))
    report = check(KIT_GDS, cdl, "sg13g2_nand2_1")
    assert report.ok == ok, report.lines
    if not ok:
        assert report.lines[0].startswith("FAIL sg13g2_nand2_1: size mismatch MN0: "
                                          "drawn W 0.740")


def test_length_mismatch(tmp_path):
    cdl = cdl_with(tmp_path, NAND2_MN0, NAND2_MN0.replace("l=130.00n", "l=137.00n"))
    report = check(KIT_GDS, cdl, "sg13g2_nand2_1")
    assert report.lines[0] == ("FAIL sg13g2_nand2_1: size mismatch MN0: drawn W 0.740 "
                               "L 0.130 um, schematic W 0.740 L 0.137 um")


# command line

def test_command_line_pass_and_fail(tmp_path):
    out = tmp_path / "connect" / "inv.txt"
    result = run(KIT_GDS, KIT_CDL, "sg13g2_inv_1", "--out", out)
    assert result.returncode == 0, result.stderr
    assert result.stdout.startswith("PASS sg13g2_inv_1\n")
    assert out.read_text() == result.stdout

    gds = copy_cell("sg13g2_nand2_1", tmp_path / "cut.gds", cut(db.Box(800, 1400, 1120, 1500)))
    result = run(gds, KIT_CDL, "sg13g2_nand2_1", "--out", out)
    assert result.returncode == 1
    assert result.stdout.startswith("FAIL sg13g2_nand2_1: net Y is split")
    assert out.read_text() == result.stdout


def garbled(tmp_path):
    path = tmp_path / "noise.gds"
    path.write_bytes(random.Random(3).randbytes(4096))
    return path


@pytest.mark.parametrize("gds, cdl, cell, message", [
    ("nokit.gds", KIT_CDL, "sg13g2_inv_1", "layout nokit.gds does not exist"),
    (KIT_GDS, "nokit.cdl", "sg13g2_inv_1", "netlist nokit.cdl does not exist"),
    (garbled, KIT_CDL, "sg13g2_inv_1", "noise.gds cannot be read as GDS"),
    (KIT_GDS, KIT_CDL, "nokit_inv_1", "subcircuit nokit_inv_1 not found"),
])
def test_command_line_unreadable_input(tmp_path, gds, cdl, cell, message):
    gds = gds(tmp_path) if callable(gds) else gds
    out = tmp_path / "report.txt"
    result = run(gds, cdl, cell, "--out", out)
    assert result.returncode == 2
    assert message in result.stderr
    assert out.read_text().startswith(f"FAIL {cell}: ")


def test_cell_missing_from_layout(tmp_path):
    gds = copy_cell("sg13g2_inv_1", tmp_path / "inv.gds")
    with pytest.raises(InputError, match="has no cell sg13g2_nand2_1"):
        check(gds, KIT_CDL, "sg13g2_nand2_1")
    assert run(gds, KIT_CDL, "sg13g2_nand2_1").returncode == 2
