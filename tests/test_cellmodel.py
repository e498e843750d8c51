import pytest

from wuvote.generator.cellmodel import (BREAK, CONTACTED, UNCONTACTED, Cell, CellError, Column, Finger, Stage, end,
                                       fold, gap_kind, pitch, signature)
from wuvote.checks.netlist import Device


def device(w, l=0.13, model="sg13_lv_nmos", bulk="VSS", **params):
    return Device(name="MN1", kind="nmos" if "nmos" in model else "pmos", model=model, drain="Y",
                  gate="A", source="VSS", bulk=bulk, w=w, l=l, params=params)


def finger(name, kind, drain, gate, source, width=640, length=130):
    return Finger(name, name, kind, drain, gate, source, width, length)


@pytest.mark.parametrize("width, count, each", [
    (0.64, 1, 640),         # exactly the N strip
    (0.635, 1, 635),        # narrower, drawn against the strip's edge
    (0.65, 2, 325),         # just over, folded
    (1.28, 2, 640),
])
def test_fold_widths(grid, width, count, each):
    fingers = fold(device(width), grid)
    assert len(fingers) == count
    assert {f.width for f in fingers} == {each}
    assert sum(f.width for f in fingers) == round(width * 1000)


@pytest.mark.parametrize("width, message", [
    (0.641, "does not fold into 2 fingers"),     # just over the strip, halves off the grid
    (0.639, "does not fold into 1 fingers"),     # just under, off the 5 nm grid
    (0.29, "narrower than a contacted diffusion"),
])
def test_fold_refuses(grid, width, message):
    with pytest.raises(CellError, match=message):
        fold(device(width), grid)


def test_fold_reads_ng(grid):
    fingers = fold(device(1.28, ng=4), grid)
    assert [f.width for f in fingers] == [320] * 4
    assert [f.name for f in fingers] == ["MN1.1", "MN1.2", "MN1.3", "MN1.4"]


@pytest.mark.parametrize("length, ok", [(0.13, True), (0.125, False), (0.5, True), (0.135, False)])
def test_fold_lengths(grid, length, ok):
    if ok:
        assert fold(device(0.64, l=length), grid)[0].length == round(length * 1000)
    else:
        with pytest.raises(CellError):
            fold(device(0.64, l=length), grid)


@pytest.mark.parametrize("model, bulk, message", [
    ("sg13_hv_nmos", "VSS", "not drawn by the template"),
    ("sg13_lv_nmos", "Y", "bulk Y"),
])
def test_fold_refuses_models_and_bulks(grid, model, bulk, message):
    with pytest.raises(CellError, match=message):
        fold(device(0.64, model=model, bulk=bulk), grid)


def test_fold_refuses_m(grid):
    with pytest.raises(CellError, match="m=2"):
        fold(device(0.64, m=2), grid)


def test_inner_nets():
    fingers = [finger("MN0", "nmos", "Y", "A", "n1"), finger("MN1", "nmos", "n1", "B", "VSS"),
               finger("MN2", "nmos", "Y", "C", "n2"), finger("MN3", "nmos", "n2", "A", "VSS"),
               finger("MN4", "nmos", "n2", "B", "VSS")]
    cell = Cell("nokit_cell", ["Y", "A", "B", "C", "VDD", "VSS"], ["A", "B", "C"], ["Y"], [Stage("s", fingers)])
    assert cell.inner_nets() == {"n1"}


def test_gap_kinds():
    inner = {"n1"}
    a = Column(n=finger("MN0", "nmos", "n1", "A", "Y"))                 # Y on the left, n1 on the right
    b = Column(n=finger("MN1", "nmos", "VSS", "B", "n1"))               # n1 on the left, VSS on the right
    c = Column(n=finger("MN2", "nmos", "Z", "C", "Y"))                  # Y on the left
    d = Column(n=finger("MN3", "nmos", "Z", "C", "VSS"))                # VSS on the left
    assert gap_kind(a, b, inner) == UNCONTACTED
    assert gap_kind(a, b, set()) == CONTACTED
    assert gap_kind(b, c, inner) == BREAK
    assert gap_kind(b, d, inner) == CONTACTED


@pytest.mark.parametrize("left_net, width, inner, kind", [
    ("n1", 640, {"n1"}, UNCONTACTED),       # equal widths on an inner node
    ("n1", 635, {"n1"}, CONTACTED),         # one grid step narrower: a stepped Activ with its contact
    ("n1", 400, set(), CONTACTED),
    ("n2", 400, {"n1"}, BREAK),             # unequal and the facing nets differ
    ("n2", 640, {"n1"}, BREAK),
])
def test_unequal_neighbours_share_a_stepped_activ(left_net, width, inner, kind):
    wide = Column(n=finger("MN0", "nmos", "n1", "A", "Y"))
    narrow = Column(n=finger("MN4", "nmos", "VSS", "B", left_net, width=width))
    assert gap_kind(wide, narrow, inner) == kind
    assert gap_kind(narrow.mirrored(), wide.mirrored(), inner) == kind


def test_an_unequal_strip_keeps_the_contact_of_the_other():
    inner = {"n1", "p1"}
    left = Column(n=finger("MN0", "nmos", "n1", "A", "Y"), p=finger("MP0", "pmos", "p1", "A", "VDD", width=940))
    right = Column(n=finger("MN1", "nmos", "VSS", "B", "n1"), p=finger("MP1", "pmos", "Y", "B", "p1", width=470))
    assert gap_kind(left, right, inner) == CONTACTED


def test_signature_drops_names():
    one = Column(n=finger("MN1.1", "nmos", "Y", "A", "VSS"), p=finger("MP1.1", "pmos", "Y", "A", "VDD"))
    other = Column(n=finger("MN1.2", "nmos", "Y", "A", "VSS"), p=finger("MP1.2", "pmos", "Y", "A", "VDD"))
    assert signature(one) == signature(other)
    assert signature(one) != signature(Column(one.n, one.p, n_flip=True))
    assert signature(one) != signature(Column(n=one.n, p=finger("MP1.1", "pmos", "Y", "A", "VDD", width=470)))
    assert signature(one) != signature(Column(n=one.n, p=finger("MP1.1", "pmos", "Y", "A", "VDD", length=500)))
    assert signature(Column(n=one.n)) != signature(one)


def test_gap_beside_an_empty_place_is_contacted():
    inner = {"n1"}
    a = Column(n=finger("MN0", "nmos", "n1", "A", "Y"), p=finger("MP0", "pmos", "p", "A", "VDD"))
    b = Column(n=finger("MN1", "nmos", "VSS", "B", "n1"))
    assert gap_kind(a, b, inner) == CONTACTED


def test_pitches(grid):
    short = Column(n=finger("MN0", "nmos", "a", "A", "b"))
    long = Column(n=finger("MN1", "nmos", "a", "A", "b", length=500))
    assert pitch(CONTACTED, short, short, grid) == 510
    assert pitch(UNCONTACTED, short, short, grid) == 310
    assert pitch(BREAK, short, short, grid) == 1020
    assert pitch(CONTACTED, long, long, grid) == 510 + 370
    assert pitch(CONTACTED, short, long, grid) == 510 + 185
    # the outer contact sits 260 nm in, for pSD.c on an outer P diffusion
    assert end(short, grid) == 515
    assert end(long, grid) == 515 + 185


def test_split_column():
    column = Column(n=finger("MN0", "nmos", "Y", "CLK", "A"), p=finger("MP0", "pmos", "Y", "CLKB", "A", width=940))
    assert column.split
    assert column.gate("n") == "CLK" and column.gate("p") == "CLKB"
    assert column.mirrored().sides("n") == ("Y", "A")
