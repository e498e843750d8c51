import importlib.util
import os
import random
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from wuvote.checks.connect import InputError, check

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell"
KIT_GDS = KIT / "gds" / "sg13g2_stdcell.gds"
KIT_CDL = KIT / "cdl" / "sg13g2_stdcell.cdl"
CASES = ROOT / "tests" / "cases" / "connect"

METAL1 = [(8, 0), (8, 2)]
ACTIV = [(1, 0)]


def copy_cell(name, path, *edits, gds=KIT_GDS):
    source = db.Layout()
    source.read(str(gds))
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


def erase(net, layer):
    """Remove every shape on layer under the label of net."""
    def edit(layout, cell):
        texts = cell.shapes(layout.layer(8, 25))
        points = [db.Point(shape.text.x, shape.text.y) for shape in texts.each()
                  if shape.text_string == net]
        assert len(points) == 1
        shapes = cell.shapes(layout.layer(*layer))
        found = [shape for shape in shapes.each() if shape.polygon.inside(points[0])]
        assert found
        for shape in found:
            shapes.erase(shape)
    return edit


def cdl_with(tmp_path, old, new):
    text = KIT_CDL.read_text()
    assert text.count(old) == 1
    path = tmp_path / "changed.cdl"
    path.write_text(text.replace(old, new))
    return path


def run(*args):
    return subprocess.run([sys.executable, "-m", "wuvote.checks.connect", *map(str, args)],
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


INV_MN0 = "MN0 Y A VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1\n"


def test_extra_device_is_counted(tmp_path):
    report = check(KIT_GDS, cdl_with(tmp_path, INV_MN0 + "MP0 Y A VDD VDD",
                                     INV_MN0 + "MN9 Y VSS VSS VSS sg13_lv_nmos m=1 w=740.00n "
                                               "l=130.00n ng=1\nMP0 Y A VDD VDD"),
                   "sg13g2_inv_1")
    assert report.lines[0] == ("FAIL sg13g2_inv_1: device count differs: layout has 1 nmos "
                               "and 1 pmos, schematic 2 nmos and 1 pmos")


def test_extra_parallel_device_reads_as_width(tmp_path):
    report = check(KIT_GDS, cdl_with(tmp_path, INV_MN0 + "MP0 Y A VDD VDD",
                                     INV_MN0 + INV_MN0.replace("MN0", "MN9") + "MP0 Y A VDD VDD"),
                   "sg13g2_inv_1")
    assert report.lines[0] == ("FAIL sg13g2_inv_1: size mismatch MN0+MN9: drawn W 0.740 "
                               "L 0.130 um, schematic W 1.480 L 0.130 um")


# metal layers of sg13g2_nor2_1

NOR2 = "sg13g2_nor2_1"


def nor2(path, *edits):
    return copy_cell(NOR2, path, *edits)


def test_nor2_copy_passes(tmp_path):
    report = check(nor2(tmp_path / "nor2.gds"), KIT_CDL, NOR2)
    assert report.lines[:2] == ["PASS sg13g2_nor2_1", "4 devices, 6 nets, ports Y A B VDD VSS"]


PIN_CENTRES = {"Y": "(1.410, 2.697)", "A": "(0.515, 1.685)", "B": "(1.412, 1.685)",
               "VDD": "(0.960, 3.780)", "VSS": "(0.960, 0.000)"}


@pytest.mark.parametrize("net", list(PIN_CENTRES))
def test_pin_without_drawing_names_the_pin(tmp_path, net):
    gds = nor2(tmp_path / "nodrawing.gds", erase(net, (8, 0)))
    report = check(gds, KIT_CDL, NOR2)
    assert not report.ok
    assert report.lines[0] == (f"FAIL sg13g2_nor2_1: pin {net} (8/2) at {PIN_CENTRES[net]} is "
                               f"not covered by Metal1 drawing (8/0)")


def test_unlabelled_pin_without_drawing(tmp_path):
    gds = nor2(tmp_path / "stray.gds", draw(db.Box(1700, 2400, 1800, 2600), (8, 2)))
    report = check(gds, KIT_CDL, NOR2)
    assert report.lines[0] == ("FAIL sg13g2_nor2_1: pin (8/2) at (1.750, 2.500) is not covered "
                               "by Metal1 drawing (8/0)")


SHORT_TO_VSS = ("FAIL sg13g2_nor2_1: short between VSS and Y: their labels lie on one net "
                "at (0.000, -0.220)")


def test_filler_bridge_shorts_output_to_ground(tmp_path):
    gds = nor2(tmp_path / "filler.gds", draw(db.Box(1150, 880, 1440, 940), (8, 22)))
    report = check(gds, KIT_CDL, NOR2)
    assert not report.ok
    assert report.lines[0] == SHORT_TO_VSS


# a gap across the Y trunk between the N and P drains
Y_GAP = db.Box(800, 1900, 1100, 2000)
Y_SPLIT = ("FAIL sg13g2_nor2_1: net Y is split: MN0.d MN1.d on the piece at (0.870, 0.605), "
           "MP1.d on the piece labelled Y")


def test_gap_in_output_splits_y(tmp_path):
    report = check(nor2(tmp_path / "gap.gds", cut(Y_GAP)), KIT_CDL, NOR2)
    assert report.lines[0] == Y_SPLIT


def test_filler_closes_gap(tmp_path):
    gds = nor2(tmp_path / "filled.gds", cut(Y_GAP), draw(Y_GAP, (8, 22)))
    report = check(gds, KIT_CDL, NOR2)
    assert report.ok, report.lines


def test_slit_splits_output(tmp_path):
    report = check(nor2(tmp_path / "slit.gds", draw(Y_GAP, (8, 24))), KIT_CDL, NOR2)
    assert report.lines[0] == Y_SPLIT


# Via1 and Metal2 across the gap in Y
VIA_LOW = db.Box(885, 1700, 1025, 1840)
VIA_HIGH = db.Box(885, 2060, 1025, 2200)
VIA_RAIL = db.Box(885, -150, 1025, -10)
METAL2 = db.Box(835, 1650, 1075, 2250)


@pytest.mark.parametrize("layer", [(10, 0), (10, 22)], ids=["drawing", "filler"])
def test_metal2_closes_gap(tmp_path, layer):
    gds = nor2(tmp_path / "metal2.gds", cut(Y_GAP), draw(VIA_LOW, (19, 0)),
               draw(VIA_HIGH, (19, 0)), draw(METAL2, layer))
    report = check(gds, KIT_CDL, NOR2)
    assert report.ok, report.lines


def test_metal2_without_one_via_splits_y(tmp_path):
    gds = nor2(tmp_path / "metal2.gds", cut(Y_GAP), draw(VIA_HIGH, (19, 0)),
               draw(METAL2, (10, 0)))
    report = check(gds, KIT_CDL, NOR2)
    assert report.lines[0] == Y_SPLIT


def test_metal2_bridge_names_both(tmp_path):
    gds = nor2(tmp_path / "bridge.gds", draw(VIA_LOW, (19, 0)), draw(VIA_RAIL, (19, 0)),
               draw(db.Box(835, -200, 1075, 1890), (10, 0)))
    report = check(gds, KIT_CDL, NOR2)
    assert report.lines[0] == SHORT_TO_VSS


def test_via_without_metal2(tmp_path):
    report = check(nor2(tmp_path / "via.gds", draw(VIA_LOW, (19, 0))), KIT_CDL, NOR2)
    assert report.lines[0] == ("FAIL sg13g2_nor2_1: Via1 at (0.955, 1.770) is not covered "
                               "by Metal2")


def test_metal2_pin_without_drawing(tmp_path):
    report = check(nor2(tmp_path / "pin.gds", draw(METAL2, (10, 2))), KIT_CDL, NOR2)
    assert report.lines[0] == ("FAIL sg13g2_nor2_1: pin (10/2) at (0.955, 1.950) is not covered "
                               "by Metal2 drawing (10/0)")


UPPER_VIAS = {"Via2": (29, 0), "Via3": (49, 0), "Via4": (66, 0), "TopVia1": (125, 0),
              "TopVia2": (133, 0)}


@pytest.mark.parametrize("name", list(UPPER_VIAS))
def test_upper_via_is_refused(tmp_path, name):
    layer = UPPER_VIAS[name]
    report = check(nor2(tmp_path / "via.gds", draw(VIA_LOW, layer)), KIT_CDL, NOR2)
    assert not report.ok
    assert report.lines[0] == (f"FAIL sg13g2_nor2_1: {name} ({layer[0]}/{layer[1]}) is drawn, "
                               f"but this check extracts only up to Metal2")


# devices of sg13g2_nor2_1 against an edited schematic

NOR2_DEVICES = ("MN0 Y A VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1\n"
                "MN1 Y B VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1\n"
                "MP0 net1 A VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1\n"
                "MP1 Y B net1 VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1\n")


def nor2_cdl(tmp_path, old, new):
    assert NOR2_DEVICES.count(old) == 1
    return cdl_with(tmp_path, NOR2_DEVICES, NOR2_DEVICES.replace(old, new))


@pytest.mark.parametrize("old, new, message", [
    ("MN0 Y A VSS VSS", "MN0 Y A VSS Y", "bulk of MN0 is on VSS in the layout and on Y"),
    ("MP0 net1 A VDD VDD", "MP0 net1 A VDD VSS",
     "bulk of MP0 is on VDD in the layout and on VSS"),
], ids=["nmos", "pmos"])
def test_bulk_mismatch(tmp_path, old, new, message):
    report = check(KIT_GDS, nor2_cdl(tmp_path, old, new), NOR2)
    assert not report.ok
    assert report.lines[0] == f"FAIL sg13g2_nor2_1: {message} in the schematic"


@pytest.mark.parametrize("old, new, device", [
    ("MN0 Y A VSS VSS sg13_lv_nmos", "MN0 Y A VSS VSS sg13_hv_nmos", "MN0 sg13_hv_nmos"),
    ("MP1 Y B net1 VDD sg13_lv_pmos", "MP1 Y B net1 VDD sg13_hv_pmos", "MP1 sg13_hv_pmos"),
], ids=["nmos", "pmos"])
def test_thick_oxide_is_refused(tmp_path, old, new, device):
    report = check(KIT_GDS, nor2_cdl(tmp_path, old, new), NOR2)
    assert not report.ok
    assert report.lines == [f"FAIL sg13g2_nor2_1: the schematic has thick-oxide devices "
                            f"({device}), which this check does not extract"]


def test_thick_oxide_layout_is_refused(tmp_path):
    gds = nor2(tmp_path / "thick.gds", draw(db.Box(800, 500, 1300, 1400), (44, 0)))
    report = check(gds, KIT_CDL, NOR2)
    assert report.lines[0] == ("FAIL sg13g2_nor2_1: ThickGateOx (44/0) is drawn, but this check "
                               "extracts only thin-oxide devices")


# poly runners and folded devices

# the cut parts the right finger pair of A from the runner that carries its contact
def test_cut_poly_runner_splits_fingers(tmp_path):
    gds = copy_cell("sg13g2_nand2_2", tmp_path / "runner.gds",
                    cut(db.Box(2140, 1650, 2200, 2050), [(5, 0)]))
    report = check(gds, KIT_CDL, "sg13g2_nand2_2")
    assert report.lines[0] == ("FAIL sg13g2_nand2_2: net A is split: MN0.g MP0.g on the piece "
                               "labelled A, MN0.g MP0.g on the piece at (2.200, 0.395)")


def folded(path, cell, fingers, width=1280):
    """One nmos between Y and VSS in one or two fingers, gates joined only by poly above Activ."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    height = width // fingers
    right = 340 + 470 * fingers
    middle = height // 2

    def box(layer, left, bottom, right, top_edge):
        top.shapes(layout.layer(*layer)).insert(db.Box(left, bottom, right, top_edge))

    # diffusion with a contact column on each side of every gate
    box((1, 0), 0, 0, right, height)
    for column in range(fingers + 1):
        x = 470 * column
        box((6, 0), x + 90, middle - 80, x + 250, middle + 80)
        box((8, 0), x + 50, middle - 120, x + 290, middle + 120)
        if column % 2 == 0:
            box((8, 0), x + 50, -500, x + 290, middle)

    # gates and runner
    for finger in range(fingers):
        x = 340 + 470 * finger
        box((5, 0), x, -200, x + 130, height + 250)
    box((5, 0), 300, height + 200, 510 + 470 * (fingers - 1), height + 460)
    box((6, 0), 325, height + 250, 485, height + 410)
    box((8, 0), 285, height + 230, 525, height + 430)

    # substrate tap and VSS strip
    box((1, 0), 0, -460, right, -300)
    box((14, 0), -50, -510, right + 50, -250)
    box((6, 0), 90, -460, 250, -300)
    box((8, 0), 0, -500, right, -260)

    for text, x, y in [("Y", 640, middle), ("A", 405, height + 330), ("VSS", right // 2, -380)]:
        top.shapes(layout.layer(8, 25)).insert(db.Text(text, x, y))
    layout.write(str(path))
    return path


FOLD_CDL = CASES / "fold.cdl"


@pytest.mark.parametrize("fingers", [1, 2])
@pytest.mark.parametrize("cell", ["fold_one", "fold_ng2", "fold_pair", "fold_m2"])
def test_fingers_merge(tmp_path, cell, fingers):
    report = check(folded(tmp_path / "fold.gds", cell, fingers), FOLD_CDL, cell)
    assert report.ok, report.lines
    assert len(report.devices) == fingers
    assert {device.name for device in report.devices} == {
        "MN0+MN1" if cell == "fold_pair" else "MN0"}


@pytest.mark.parametrize("fingers", [1, 2])
def test_merged_fingers_are_sized(tmp_path, fingers):
    report = check(folded(tmp_path / "fold.gds", "fold_half", fingers), FOLD_CDL, "fold_half")
    assert report.lines[0] == ("FAIL fold_half: size mismatch MN0: drawn W 1.280 L 0.130 um, "
                               "schematic W 0.640 L 0.130 um")


def test_cut_runner_between_fingers_splits_gate(tmp_path):
    gds = copy_cell("fold_one", tmp_path / "cut.gds", cut(db.Box(600, 800, 700, 1200), [(5, 0)]),
                    gds=folded(tmp_path / "fold.gds", "fold_one", 2))
    report = check(gds, FOLD_CDL, "fold_one")
    assert report.lines[0] == ("FAIL fold_one: net A is split: MN0.g on the piece labelled A, "
                               "MN0.g on the piece at (0.810, -0.200)")


def test_fingers_of_other_length_stay_apart(tmp_path):
    def lengthen(layout, cell):
        cell.shapes(layout.layer(5, 0)).insert(db.Box(810, -200, 960, 1000))
    gds = copy_cell("fold_one", tmp_path / "long.gds", lengthen,
                    gds=folded(tmp_path / "fold.gds", "fold_one", 2))
    report = check(gds, FOLD_CDL, "fold_one")
    assert report.lines[0] == ("FAIL fold_one: device count differs: layout has 2 nmos "
                               "and 0 pmos, schematic 1 nmos and 0 pmos")


# cells drawn on the template's strips: Activ supply ties, poly wires, stepped and stacked
# diffusion

DRAWN_CDL = CASES / "drawn.cdl"
_spec = importlib.util.spec_from_file_location("drawn", CASES / "drawn.py")
drawn = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(drawn)


def drawn_check(tmp_path, cell, name, mirror=False):
    cell.name = name
    gds = cell.write(tmp_path / f"{name}.gds")
    if mirror:
        gds = copy_cell(name, tmp_path / "mirrored.gds", flip, gds=gds)
    return check(gds, DRAWN_CDL, name)


def flip(layout, cell):
    cell.transform(db.Trans(db.Trans.M0))


def terminals(report):
    return {device.name: (device.gate, sorted(device.sd), device.bulk, device.w)
            for device in report.devices}


@pytest.mark.parametrize("cell, name", [
    (lambda: drawn.inverter_pair(), "tie_inv2"),
    (lambda: drawn.inverter_pair(tie=150), "tie_inv2"),
    (lambda: drawn.inverter_pair(vss="both", vdd="both"), "tie_inv2"),
    (lambda: drawn.inverter_end(), "tie_inv1"),
], ids=["between_gates", "narrow", "tie_and_strap", "cell_end"])
def test_supply_tie_reads_as_supply(tmp_path, cell, name):
    report = drawn_check(tmp_path, cell(), name)
    assert report.ok, report.lines
    found = terminals(report)
    nmos = "MN0+MN1" if name == "tie_inv2" else "MN0"
    pmos = "MP0+MP1" if name == "tie_inv2" else "MP0"
    assert found[nmos][:3] == ("A", ["VSS", "Y"], "VSS")
    assert found[pmos][:3] == ("A", ["VDD", "Y"], "VDD")


# design review V1: GatPoly across a tie makes a device whose sides the schematic joins
@pytest.mark.parametrize("supply, runner, strap, message", [
    ("VSS", 300, False, "extra nmos at (0.960, 0.365) with gate A between VSS and the piece "
                        "at (0.840, 0.430), which the schematic joins"),
    ("VSS", 300, True, "extra nmos at (0.960, 0.365) with gate A and both sides on VSS"),
    ("VDD", 3200, False, "extra pmos at (0.960, 3.265) with gate A between VDD and the piece "
                         "at (0.770, 2.130), which the schematic joins"),
    ("VDD", 3200, True, "extra pmos at (0.960, 3.265) with gate A and both sides on VDD"),
], ids=["vss", "vss_strapped", "vdd", "vdd_strapped"])
def test_poly_across_tie_fails(tmp_path, supply, runner, strap, message):
    options = {"vss" if supply == "VSS" else "vdd": "both" if strap else "tie"}
    report = drawn_check(tmp_path, drawn.inverter_pair(runner=runner, **options), "tie_inv2")
    assert not report.ok
    assert report.lines[0] == f"FAIL tie_inv2: {message}"
    assert not any(line.startswith("extra ") for line in report.lines[1:])


# the runner device comes first in one drawing and last in the other
def test_poly_across_tie_fails_mirrored(tmp_path):
    report = drawn_check(tmp_path, drawn.inverter_pair(runner=300, vss="both"), "tie_inv2",
                         mirror=True)
    assert report.lines[0] == ("FAIL tie_inv2: extra nmos at (0.960, -0.365) with gate A and "
                               "both sides on VSS")


def test_tie_from_drain_shorts_output(tmp_path):
    report = drawn_check(tmp_path, drawn.inverter_pair(vss="signal", vdd="strap"), "tie_inv2")
    assert report.lines[0] == ("FAIL tie_inv2: short between VSS and Y: their labels lie on "
                               "one net at (0.000, -0.220)")


def test_tie_from_inner_diffusion_shorts_inner_net(tmp_path):
    report = drawn_check(tmp_path, drawn.stepped(tie=True), "step_shared")
    assert report.lines[0] == "FAIL step_shared: short between VSS and inner net n1 at (0.000, -0.220)"


@pytest.mark.parametrize("side", ["below", "above"])
def test_poly_wire_to_distant_contact(tmp_path, side):
    report = drawn_check(tmp_path, drawn.poly_wire(side=side), "wire_inv2")
    assert report.ok, report.lines
    assert {device.gate for device in report.devices} == {"A"}
    assert len(report.devices) == 4


def test_cut_poly_wire_splits_gate(tmp_path):
    report = drawn_check(tmp_path, drawn.poly_wire(cut=True), "wire_inv2")
    assert report.lines[0] == ("FAIL wire_inv2: net A is split: MN0+MN1.g MP0+MP1.g on the piece "
                               "at (0.640, 0.300), MN0+MN1.g MP0+MP1.g on the piece labelled A")


def test_stepped_diffusion_shares_its_net(tmp_path):
    report = drawn_check(tmp_path, drawn.stepped(), "step_shared")
    assert report.ok, report.lines
    assert terminals(report) == {"MN0": ("A", ["Y", "n1"], "VSS", 0.64),
                                 "MN1": ("B", ["VSS", "n1"], "VSS", 0.42)}


def test_step_between_other_nets_shorts_them(tmp_path):
    report = drawn_check(tmp_path, drawn.stepped(facing="apart"), "step_apart")
    assert report.lines[0] == ("FAIL step_apart: short between Y and Z: their labels lie on "
                               "one net at (0.830, 0.740)")


def test_parted_step_passes(tmp_path):
    report = drawn_check(tmp_path, drawn.stepped(facing="apart", gap=True), "step_apart")
    assert report.ok, report.lines
    assert terminals(report) == {"MN0": ("A", ["VSS", "Y"], "VSS", 0.64),
                                 "MN1": ("B", ["VSS", "Z"], "VSS", 0.42)}


def test_stacked_pmos_under_one_gate(tmp_path):
    report = drawn_check(tmp_path, drawn.stacked(), "stack_p")
    assert report.ok, report.lines
    assert terminals(report) == {"MP0": ("A", ["VDD", "Y"], "VDD", 0.34),
                                 "MP1": ("A", ["VDD", "Z"], "VDD", 0.39)}


def test_touching_stack_shorts_drains(tmp_path):
    report = drawn_check(tmp_path, drawn.stacked(touching=True), "stack_p")
    assert report.lines[0] == ("FAIL stack_p: short between Y and Z: their labels lie on one "
                               "net at (0.780, 2.170)")


# sizes

NAND2_MN0 = "MN0 Y A net1 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1"


# drawn W is 0.740 um, and the tolerance is 1% of the schematic value
@pytest.mark.parametrize("width, ok", [
    ("777.00n", False), ("703.00n", False),
    ("748.20n", False), ("731.80n", False),
    ("743.70n", True), ("736.30n", True),
    ("732.75n", True), ("732.60n", False),
    ("747.40n", True), ("747.55n", False),
])
def test_width_limit(tmp_path, width, ok):
    cdl = cdl_with(tmp_path, NAND2_MN0, NAND2_MN0.replace("w=740.00n", f"w={width}"))
    report = check(KIT_GDS, cdl, "sg13g2_nand2_1")
    assert report.ok == ok, report.lines
    if not ok:
        assert report.lines[0].startswith("FAIL sg13g2_nand2_1: size mismatch MN0: "
                                          "drawn W 0.740")


@pytest.mark.parametrize("length, ok", [
    ("128.73n", True), ("128.70n", False),
    ("131.31n", True), ("131.32n", False),
])
def test_length_limit(tmp_path, length, ok):
    cdl = cdl_with(tmp_path, NAND2_MN0, NAND2_MN0.replace("l=130.00n", f"l={length}"))
    report = check(KIT_GDS, cdl, "sg13g2_nand2_1")
    assert report.ok == ok, report.lines
    if not ok:
        assert report.lines[0].startswith("FAIL sg13g2_nand2_1: size mismatch MN0: "
                                          "drawn W 0.740 L 0.130 um")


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
