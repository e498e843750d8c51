import itertools
from pathlib import Path

import numpy as np
import pytest

from wuvote.generator import build
from wuvote.generator.cellmodel import BREAK, SUPPLIES, Column, end, gap_kind, pitch
from wuvote.generator.place import Placer, candidates, facing, joined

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
    assert best[0] == 2860        # one uncontacted gap: 6 sites of 480 nm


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
    assert sum(1 for n, p in pairs if n and p) == 1                  # the precharge and foot on CLK
    placement, statuses = Placer(stage, grid, model.inner_nets()).solve()
    assert statuses[0] == "OPTIMAL"
    assert sorted(sum(1 for f in c.fingers) for c in placement.columns) == [1, 1, 1, 1, 1, 2]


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
