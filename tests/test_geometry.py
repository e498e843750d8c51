import pytest

from wuvote.generator.geometry import ACTIV, CONT, M1, POLY, Box, Clashes, Feature, clash


def feature(net, layer, *boxes, name=None):
    found = Feature(name or f"{net} {boxes}", net, "branch")
    for shape in boxes:
        found.add(layer, Box(*shape))
    return found


@pytest.mark.parametrize("gap, clashes", [(179, True), (180, False)])
def test_space_between_nets(grid, gap, clashes):
    first = feature("A", M1, (0, 0, 160, 1000))
    second = feature("B", M1, (160 + gap, 0, 320 + gap, 1000))
    assert clash(first, second, grid.rules) is clashes
    assert clash(second, first, grid.rules) is clashes


def test_diagonal_space_is_euclidean(grid):
    first = feature("A", M1, (0, 0, 160, 160))
    near = feature("B", M1, (160 + 120, 160 + 130, 500, 500))       # 177 nm corner to corner
    far = feature("B", M1, (160 + 130, 160 + 130, 500, 500))        # 184 nm
    assert clash(first, near, grid.rules)
    assert not clash(first, far, grid.rules)


def test_nets_that_overlap_clash(grid):
    assert clash(feature("A", M1, (0, 0, 200, 200)), feature("B", M1, (100, 100, 300, 300)), grid.rules)


def test_one_net_that_overlaps_merges(grid):
    assert not clash(feature("A", M1, (0, 0, 200, 160)), feature("A", M1, (100, 0, 600, 160)), grid.rules)


@pytest.mark.parametrize("gap, clashes", [(100, True), (179, True), (180, False)])
def test_one_net_apart_by_less_than_a_space_is_a_notch(grid, gap, clashes):
    first = feature("A", M1, (0, 0, 160, 1000))
    second = feature("A", M1, (160 + gap, 0, 320 + gap, 1000))
    assert clash(first, second, grid.rules) is clashes


def test_touching_features_that_leave_a_slot(grid):
    # two uprights joined at the foot leave a slot 85 nm wide above the join
    upright = feature("A", M1, (0, 0, 160, 1000))
    other = feature("A", M1, (0, 0, 405, 160), (245, 0, 405, 1000))
    assert clash(upright, other, grid.rules)


def test_corner_touch_of_one_net_is_refused(grid):
    assert clash(feature("A", M1, (0, 0, 160, 160)), feature("A", M1, (160, 160, 320, 320)), grid.rules)


def test_contacts_of_one_net_must_coincide_or_keep_apart(grid):
    base = feature("A", M1, (0, 0, 400, 160))
    same = feature("A", M1, (0, 0, 400, 160))
    base.add(CONT, Box(0, 0, 160, 160))
    same.add(CONT, Box(0, 0, 160, 160))
    assert not clash(base, same, grid.rules)
    shifted = feature("A", M1, (0, 0, 400, 160))
    shifted.add(CONT, Box(100, 0, 260, 160))
    assert clash(base, shifted, grid.rules)


def test_poly_space(grid):
    assert clash(feature("A", POLY, (0, 0, 130, 1000)), feature("B", POLY, (309, 0, 439, 1000)), grid.rules)
    assert not clash(feature("A", POLY, (0, 0, 130, 1000)), feature("B", POLY, (310, 0, 440, 1000)), grid.rules)


def test_layers_do_not_clash_with_each_other(grid):
    assert not clash(feature("A", POLY, (0, 0, 130, 1000)), feature("B", M1, (0, 0, 160, 1000)), grid.rules)


# the clash step's short cuts give clash()'s answers

def layout_of_features():
    found = []
    for index, net in enumerate(["A", "B", "A", "C"]):
        x = index * 170
        found.append(feature(net, M1, (x, 0, x + 160, 1000), name=f"bar {index}"))
        found.append(feature(net, M1, (x, 1100, x + 400, 1260), name=f"pad {index}"))
        poly = feature(net, POLY, (x, 1400, x + 130, 2000), name=f"poly {index}")
        poly.add(CONT, Box(x, 1500, x + 160, 1660))
        found.append(poly)
    found.append(feature("B", M1, (2000, 0, 2160, 400), name="far"))
    return found


def spans_of(features):
    return {f.name: (min(b.left for shapes in f.shapes.values() for b in shapes),
                     max(b.right for shapes in f.shapes.values() for b in shapes)) for f in features}


def test_near_pairs_hold_every_clash_of_the_window(grid):
    features = layout_of_features()
    spans = spans_of(features)
    ordered = sorted(features, key=lambda f: spans[f.name][0])
    space = grid.m1_space
    window = {(i, j) for i in range(len(ordered)) for j in range(i + 1, len(ordered))
              if spans[ordered[j].name][0] <= spans[ordered[i].name][1] + space}
    near = list(Clashes(grid.rules).near(ordered, spans, space))
    assert near == sorted(near) and set(near) <= window
    assert {(i, j) for i, j in window if clash(ordered[i], ordered[j], grid.rules)} <= set(near)
    assert any(not clash(ordered[i], ordered[j], grid.rules) for i, j in window)


def test_remembered_verdicts_agree_with_clash(grid):
    features = layout_of_features()
    judge = Clashes(grid.rules)
    for first in features:
        for second in features:
            if first is not second:
                assert judge(first, second) is clash(first, second, grid.rules), (first.name, second.name)


@pytest.mark.parametrize("gap, clashes", [(179, True), (180, False)])
def test_a_verdict_is_reused_only_at_the_same_offset(grid, gap, clashes):
    judge = Clashes(grid.rules)
    for shift in (0, 480, 960):
        first = feature("A", M1, (shift, 0, shift + 160, 1000))
        second = feature("B", M1, (shift + 160 + gap, 0, shift + 320 + gap, 1000))
        assert judge(first, second) is clashes
        assert judge(second, first) is clashes
    other = feature("B", M1, (160 + 359 - gap, 0, 320 + 359 - gap, 1000))
    assert judge(feature("A", M1, (0, 0, 160, 1000)), other) is not clashes


# an Activ tie keeps GatPoly Gat.d off and gate contacts Cnt.e off (design review V1)

def tie():
    return Feature("tie VSS@n120", "VSS", "tie").add(ACTIV, Box(0, 150, 240, 710))


def beside(kind, layer, gap, along, size):
    """A feature of net A whose box on the layer lies gap beyond the tie's right or top edge."""
    found = Feature(f"{kind} A {along} {gap}", "A", kind)
    if along == "x":
        found.add(layer, Box(240 + gap, 300, 240 + gap + size, 300 + size))
    else:
        found.add(layer, Box(40, 710 + gap, 40 + size, 710 + gap + size))
    return found


def near_pairs(rules, first, second):
    ordered = [first, second]
    spans = {f.name: (min(b.left for shapes in f.shapes.values() for b in shapes),
                      max(b.right for shapes in f.shapes.values() for b in shapes)) for f in ordered}
    ordered.sort(key=lambda f: spans[f.name][0])
    return list(Clashes(rules).near(ordered, spans, 180))


@pytest.mark.parametrize("along", ["x", "y"])
@pytest.mark.parametrize("gap, clashes", [(0, True), (69, True), (70, False)])
def test_tie_and_runner_poly(grid, along, gap, clashes):
    runner = beside("runner", POLY, gap, along, 130)
    judge = Clashes(grid.rules)
    for first, second in ((tie(), runner), (runner, tie())):
        assert clash(first, second, grid.rules) is clashes
        assert judge(first, second) is clashes
    assert (near_pairs(grid.rules, tie(), runner) == [(0, 1)]) is clashes


@pytest.mark.parametrize("along", ["x", "y"])
@pytest.mark.parametrize("gap, clashes", [(69, True), (139, True), (140, False)])
def test_tie_and_gate_contact(grid, along, gap, clashes):
    contact = beside("contact", CONT, gap, along, 160)
    judge = Clashes(grid.rules)
    for first, second in ((tie(), contact), (contact, tie())):
        assert clash(first, second, grid.rules) is clashes
        assert judge(first, second) is clashes
    assert (near_pairs(grid.rules, tie(), contact) == [(0, 1)]) is clashes


def test_diffusion_contact_beside_a_tie_is_left_to_the_strap(grid):
    # only a gate contact keeps Cnt.e from a tie, so a strap with the same shapes must not
    # take the contact's remembered verdict
    judge = Clashes(grid.rules)
    assert judge(tie(), beside("contact", CONT, 100, "x", 160))
    strap = beside("strap", CONT, 100, "x", 160)
    assert not judge(tie(), strap) and not clash(tie(), strap, grid.rules)
