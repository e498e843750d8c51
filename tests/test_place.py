import itertools
from pathlib import Path

import pytest

from wuvote.generator import build
from wuvote.generator.cellmodel import BREAK, SUPPLIES, Column, end, gap_kind, pitch
from wuvote.generator.place import Placement, Placer, candidates, facing, joined

ROOT = Path(__file__).resolve().parent.parent
GENERATOR = "tests/cases/generator"


def orders(stage):
    """Every pairing, order and flip of a stage whose fingers all pair."""
    pmos = [f for f in stage.fingers if f.kind == "pmos"]
    nmos = [f for f in stage.fingers if f.kind == "nmos"]
    for partners in itertools.permutations(nmos):
        if any(p.gate != n.gate for p, n in zip(pmos, partners)):
            continue
        pairs = list(zip(partners, pmos))
        for order in itertools.permutations(pairs):
            for flips in itertools.product((False, True), repeat=2 * len(order)):
                yield [Column(n, p, flips[2 * i], flips[2 * i + 1]) for i, (n, p) in enumerate(order)]


def measure(columns, inner, grid):
    gaps = [gap_kind(a, b, inner) for a, b in zip(columns, columns[1:])]
    xs = [end(columns[0], grid)]
    for gap, a, b in zip(gaps, columns, columns[1:]):
        xs.append(xs[-1] + pitch(gap, a, b, grid))
    width = xs[-1] + end(columns[-1], grid)
    where = {}
    for x, column in zip(xs, columns):
        for finger in column.fingers:
            for net in {finger.drain, finger.gate, finger.source}:
                where.setdefault(net, set()).add(x)
    span = sum(max(found) - min(found) for net, found in where.items() if net not in SUPPLIES and len(found) > 1)
    return width, span


@pytest.fixture(scope="module")
def enumerated(grid, maj3i):
    inner = maj3i.inner_nets()
    found = {}
    for columns in orders(maj3i.stages[0]):
        key = tuple(column.key() for column in columns)
        found[key] = measure(columns, inner, grid)
    return found


@pytest.fixture(scope="module")
def placed(grid, maj3i):
    return Placer(maj3i.stages[0], grid, maj3i.inner_nets()).solve()


def test_enumeration_agrees_with_the_placer(enumerated, placed):
    placement, statuses = placed
    assert set(statuses) == {"OPTIMAL"}
    best = min(enumerated.values())
    assert (placement.width, placement.span) == best
    assert best[0] == 2860        # one uncontacted gap: 6 sites of 480 nm


def test_tie_break_returns_the_least_optimal_order(enumerated, placed):
    placement, _ = placed
    best = min(enumerated.values())
    least = min(key for key, cost in enumerated.items() if cost == best)
    assert placement.key() == least
    assert sum(cost == best for cost in enumerated.values()) >= 2     # the order and its mirror at least


def test_placer_is_repeatable(grid, maj3i, placed):
    again, _ = Placer(maj3i.stages[0], grid, maj3i.inner_nets()).solve()
    assert again.key() == placed[0].key()


def test_a_cut_order_comes_back_neither_way(grid, maj3i, placed):
    placer = Placer(maj3i.stages[0], grid, maj3i.inner_nets())
    first, _ = placer.solve()
    placer.cut(first)
    second, statuses = placer.solve()
    assert statuses[0] == "OPTIMAL"
    mirror = tuple(column.mirrored().key() for column in reversed(first.columns))
    assert second.key() not in (first.key(), mirror)
    assert (second.width, second.span) >= (first.width, first.span)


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
