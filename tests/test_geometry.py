import pytest

from wuvote.generator.geometry import CONT, M1, POLY, Box, Feature, clash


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
