import itertools
from pathlib import Path

import numpy as np
import pytest

from wuvote.generator import build
from wuvote.generator.cellmodel import (BREAK, CONTACTED, SUPPLIES, UNCONTACTED, Column, Finger, Stage, end,
                                       gap_kind, pitch, signature)
from wuvote.generator.place import Placement, Placer, candidates, covered, facing, held, joined, stage_gaps

ROOT = Path(__file__).resolve().parent.parent
GENERATOR = "tests/cases/generator"


def orders(stage):
    """Every pairing and order of a stage whose fingers all pair, with the four flips of each
    column: the pairs in order and, per column, its oriented columns."""
    pmos = [f for f in stage.fingers if f.kind == "pmos"]
    nmos = [f for f in stage.fingers if f.kind == "nmos"]
    for partners in itertools.permutations(nmos):
        if any(p.gate != n.gate for p, n in zip(pmos, partners)):
            continue
        pairs = list(zip(partners, pmos))
        for order in itertools.permutations(pairs):
            yield [[Column(n, p, n_flip, p_flip) for n_flip in (False, True) for p_flip in (False, True)]
                   for n, p in order]


def measure(choices, inner, grid):
    """Width and summed net span of every flip of one order, as the placer counts them, and
    the flips as indices into each column's choices. A flip changes the pitches, not which
    nets a column touches."""
    count = len(choices)
    picks = np.array(list(itertools.product(range(4), repeat=count)))
    xs = np.zeros(picks.shape, dtype=np.int64)
    first = np.array([end(column, grid) for column in choices[0]])
    xs[:, 0] = first[picks[:, 0]]
    for k in range(1, count):
        step = np.array([[pitch(gap_kind(a, b, inner), a, b, grid) for b in choices[k]] for a in choices[k - 1]])
        xs[:, k] = xs[:, k - 1] + step[picks[:, k - 1], picks[:, k]]
    last = np.array([end(column, grid) for column in choices[-1]])
    width = xs[:, -1] + last[picks[:, -1]]
    where = {}
    for k, options in enumerate(choices):
        for finger in options[0].fingers:
            for net in {finger.drain, finger.gate, finger.source} - set(SUPPLIES):
                where.setdefault(net, set()).add(k)
    span = sum(xs[:, sorted(found)].max(axis=1) - xs[:, sorted(found)].min(axis=1)
               for found in where.values() if len(found) > 1)
    return picks, width, span


@pytest.fixture(scope="module")
def enumerated(grid, maj3i):
    """The count of orders, the least width and span, and the keys of the orders that reach it."""
    inner = maj3i.inner_nets()
    count, best, keys = 0, None, []
    for choices in orders(maj3i.stages[0]):
        picks, width, span = measure(choices, inner, grid)
        count += len(picks)
        cost = width * 10 ** 6 + span
        least = int(cost.min())
        least_cost = (least // 10 ** 6, least % 10 ** 6)
        if best is None or least_cost < best:
            best, keys = least_cost, []
        if least_cost == best:
            keys += [tuple(choices[k][index].key() for k, index in enumerate(pick)) for pick in picks[cost == least]]
    return count, best, keys


@pytest.fixture(scope="module")
def placed(grid, maj3i):
    return Placer(maj3i.stages[0], grid, maj3i.inner_nets()).solve()


def test_enumeration_agrees_with_the_placer(enumerated, placed):
    count, best, keys = enumerated
    assert count == 4 * 120 * 4 ** 5            # pairings, orders of the five columns, flips
    placement, statuses = placed
    assert set(statuses) == {"OPTIMAL"}
    assert (placement.width, placement.span) == best
    assert best[0] == 2870        # one uncontacted gap: 6 sites of 480 nm


def test_tie_break_returns_the_least_optimal_order(enumerated, placed):
    placement, _ = placed
    count, best, keys = enumerated
    assert placement.key() == min(keys)
    assert len(keys) >= 2       # the order and its mirror at least


def test_placer_is_repeatable(grid, maj3i, placed):
    again, _ = Placer(maj3i.stages[0], grid, maj3i.inner_nets()).solve()
    assert again.key() == placed[0].key()


def test_a_cut_order_comes_back_neither_way(grid, maj3i, enumerated):
    placer = Placer(maj3i.stages[0], grid, maj3i.inner_nets())
    first, _ = placer.solve()
    placer.cut(first)
    second, statuses = placer.solve()
    assert statuses[0] == "OPTIMAL"
    mirror = tuple(column.mirrored().key() for column in reversed(first.columns))
    assert second.key() not in (first.key(), mirror)
    # more orders than the one cut and its mirror reach the optimum, so the bound the cut
    # leaves behind must still let one of them through
    count, best, keys = enumerated
    assert len(set(keys) - {first.key(), mirror}) > 0
    assert (second.width, second.span) == best


def test_a_short_limit_is_not_optimal(grid, maj3i):
    placement, statuses = Placer(maj3i.stages[0], grid, maj3i.inner_nets(), time_limit=0.0005).solve()
    assert statuses[0] != "OPTIMAL"
    assert placement is None or placement.status != "OPTIMAL"


def test_split_gate_column(grid):
    model = build.read_cell("probe_tgate", grid, ROOT, GENERATOR)[2]
    stage = model.stages[1]
    placement, statuses = Placer(stage, grid, model.inner_nets()).solve()
    assert statuses[0] == "OPTIMAL"
    assert len(placement.columns) == 1
    column = placement.columns[0]
    assert column.split and (column.gate("n"), column.gate("p")) == ("CLK", "CLKB")


def test_single_device_columns(grid):
    model = build.read_cell("wv_majnp_1", grid)[2]
    stage = next(s for s in model.stages if s.name == "nstage")
    pairs = candidates(stage)
    # the precharge and foot on CLK, and the keeper's inverter on X
    assert sorted(n.gate for n, p in pairs if n and p) == ["CLK", "X"]
    placement, statuses = Placer(stage, grid, model.inner_nets()).solve()
    assert statuses[0] == "OPTIMAL"
    assert sorted(sum(1 for f in c.fingers) for c in placement.columns) == [1, 1, 1, 1, 1, 1, 2, 2]


def test_folded_fingers_share_diffusion(grid):
    model = build.read_cell("probe_invchain", grid, ROOT, GENERATOR)[2]
    stage = model.stages[-1]
    assert len(stage.fingers) == 4
    placement, _ = Placer(stage, grid, model.inner_nets()).solve()
    assert len(placement.columns) == 2 and placement.gaps == ["contacted"]
    assert placement.columns[0].length == 500


def test_stages_are_mirrored_to_share_supplies(grid):
    model = build.read_cell("probe_invchain", grid, ROOT, GENERATOR)[2]
    inner = model.inner_nets()
    placements = [Placer(stage, grid, inner).solve()[0] for stage in model.stages]
    columns, gaps, stages, xs, extent = joined(placements, inner, grid)
    unmirrored = sum(gap_kind(a.columns[-1], b.columns[0], inner) == BREAK for a, b in zip(placements, placements[1:]))
    assert gaps.count(BREAK) < unmirrored
    assert facing(placements, inner, grid) == facing(placements, inner, grid)


def test_widening_an_uncontacted_gap(grid, maj3i, placed):
    placement, _ = placed
    inner = maj3i.inner_nets()
    narrow = joined([placement], inner, grid)
    wide = joined([placement], inner, grid, room=7 * grid.site)
    assert "uncontacted" in narrow[1] and "uncontacted" not in wide[1]
    assert wide[4] == narrow[4] + 200
    assert joined([placement], inner, grid, room=narrow[4] + 199)[1] == narrow[1]


# cuts by column signature

def sequences_up_to_mirror(stage):
    """Every sequence of column signatures of a stage whose fingers all pair, one of each
    mirror pair."""
    found = set()
    for choices in orders(stage):
        for columns in itertools.product(*choices):
            forward = tuple(signature(column) for column in columns)
            backward = tuple(signature(column.mirrored()) for column in reversed(columns))
            found.add(min(forward, backward))
    return found


@pytest.fixture(scope="module")
def folded(grid):
    model = build.read_cell("probe_invchain", grid, ROOT, GENERATOR)[2]
    return model.stages[-1], model.inner_nets()


def test_a_cut_removes_the_order_with_its_fingers_exchanged(grid, folded):
    stage, inner = folded
    placer = Placer(stage, grid, inner)
    first, _ = placer.solve()
    exchanged = [Column(b.n, b.p, a.n_flip, a.p_flip) for a, b in zip(first.columns, reversed(first.columns))]
    assert [signature(column) for column in exchanged] == [signature(column) for column in first.columns]
    placer.cut(first)
    answers = []
    while True:
        placement, statuses = placer.solve()
        if placement is None:
            break
        answers.append(placement.signatures())
        placer.cut(placement)
    assert statuses == ["INFEASIBLE"]
    assert first.signatures() not in answers
    assert len(set(answers)) == len(answers) == len(sequences_up_to_mirror(stage)) - 1


def test_a_bound_holds_only_under_its_cuts(grid, folded):
    stage, inner = folded
    placer = Placer(stage, grid, inner)
    placements = []
    while not placements or placements[-1].width == placements[0].width:
        placement, _ = placer.solve()
        placements.append(placement)
        placer.cut(placement)
    assert placements[-1].width > placements[0].width and placements[-1].status == "OPTIMAL"
    placer.hold([])
    again, statuses = placer.solve()
    assert statuses[0] == "OPTIMAL" and again.key() == placements[0].key()
    placer.hold([placements[0].signatures()])
    again, _ = placer.solve()
    assert again.key() == placements[1].key()


@pytest.fixture(scope="module")
def beside(grid, maj3i, placed):
    """wv_maj3i_1's stage beside an inverter column of short or long channel: at 8 sites
    the uncontacted gap is widened beside the short one only."""
    def inverter(length):
        return Placement("other", [Column(Finger("MN9", "MN9", "nmos", "Z", "W", "VSS", 640, length),
                                          Finger("MP9", "MP9", "pmos", "Z", "W", "VDD", 940, length))], [])
    return placed[0], inverter(130), inverter(500)


def test_widening_depends_on_the_other_stages(grid, maj3i, beside):
    stage, short, long = beside
    inner = maj3i.inner_nets()
    assert stage_gaps([stage, short], inner, grid, 8 * grid.site)[0] == (CONTACTED,) * 4
    assert stage_gaps([stage, long], inner, grid, 8 * grid.site)[0] == tuple(stage.gaps)
    assert stage_gaps([short, stage], inner, grid)[1] == tuple(stage.gaps)


def test_a_cut_holds_only_at_its_width_and_gaps(grid, maj3i, beside):
    stage, short, long = beside
    inner = maj3i.inner_nets()
    placer = Placer(maj3i.stages[0], grid, inner)
    drawn = stage_gaps([stage, short], inner, grid, 8 * grid.site)[0]
    placer.cut(stage, 8, drawn)
    mirror = tuple(signature(column.mirrored()) for column in reversed(stage.columns))
    assert held(placer, [stage, short], 0, inner, grid, 8) == {stage.signatures(), mirror}
    assert held(placer, [stage, short], 0, inner, grid, 9) == set()
    assert held(placer, [stage, long], 0, inner, grid, 8) == set()
    assert covered(placer, stage, drawn, 8)
    assert not covered(placer, stage, stage.gaps, 8)
    assert not covered(placer, stage, drawn, 9)

    placer.hold(held(placer, [stage, long], 0, inner, grid, 8))
    assert placer.solve()[0].key() == stage.key()
    placer.hold(held(placer, [stage, short], 0, inner, grid, 8))
    assert placer.solve()[0].signatures() not in (stage.signatures(), mirror)


# stepped Activ

def series_pair(width, source="n1"):
    return Stage("pair", [Finger("MN0", "MN0", "nmos", "Y", "A", "n1", 640, 130),
                          Finger("MN1", "MN1", "nmos", source, "B", "VSS", width, 130)])


@pytest.mark.parametrize("width, source, gaps, extent", [
    (640, "n1", [UNCONTACTED], 515 + 310 + 515),
    (635, "n1", [CONTACTED], 515 + 510 + 515),      # a stepped Activ, not a break
    (400, "n1", [CONTACTED], 515 + 510 + 515),
    (400, "n2", [BREAK], 515 + 1020 + 515),         # nothing to share
])
def test_unequal_series_devices_share_diffusion(grid, width, source, gaps, extent):
    stage = series_pair(width, source)
    inner = {"n1"} if source == "n1" else set()
    placement, statuses = Placer(stage, grid, inner).solve()
    assert statuses[0] == "OPTIMAL"
    assert placement.gaps == gaps and placement.width == extent


def test_the_placer_never_stacks_in_the_n_strip(grid):
    # the 0.3 um latch devices of the flip-flop probe would fit two to a column only if stacked
    model = build.read_cell("probe_dfrq", grid, ROOT, "tests/cases/generator")[2]
    inner = model.inner_nets()
    for stage in model.stages:
        narrow = [finger for finger in stage.fingers if finger.kind == "nmos" and 2 * finger.width <= 640]
        for n, p in candidates(stage):
            assert n is None or n.kind == "nmos"
            assert p is None or p.kind == "pmos"
        placement, _ = Placer(stage, grid, inner).solve()
        columns = [column for column in placement.columns if column.n is not None]
        assert len(columns) == len({column.n.name for column in columns})
        assert sum(1 for column in columns if column.n in narrow) == len(narrow)
