import math
from pathlib import Path

import pytest
import z3

from wuvote.generator import build
from wuvote.generator.draw import draw
from wuvote.generator.geometry import Geometry
from wuvote.generator.place import Placer, joined
from wuvote.generator.cellmodel import CellError
from wuvote.generator.route import ROUNDS, Extent, Negations, Route, Router, least_gap

ROOT = Path(__file__).resolve().parent.parent
GENERATOR = "tests/cases/generator"


def geometry_of(grid, cell, sites=None):
    model = build.read_cell(cell, grid, ROOT, GENERATOR)[2]
    inner = model.inner_nets()
    placements = [Placer(stage, grid, inner).solve()[0] for stage in model.stages]
    columns, gaps, stages, xs, extent = joined(placements, inner, grid)
    sites = sites or math.ceil(extent / grid.site)
    columns, gaps, stages, xs, extent = joined(placements, inner, grid, room=sites * grid.site)
    return Geometry(grid, model, columns, gaps, xs, sites, stages)


@pytest.fixture(scope="module")
def inverter(grid):
    return geometry_of(grid, "probe_inv", 5)


@pytest.fixture(scope="module")
def routed(inverter):
    return Router(inverter).solve()


def test_inverter_routes(routed, inverter):
    assert routed.status == "ROUTED"
    assert set(routed.landings) == {"A", "Y"}
    for pin, columns in routed.landings.items():
        assert columns and len(columns) == len(set(columns))
        assert all(column % inverter.grid.site == 0 for column in columns)


def test_inverter_routes_in_three_sites(grid):
    assert Router(geometry_of(grid, "probe_inv", 3)).solve().status == "ROUTED"


def test_inverter_does_not_route_in_two_sites(grid):
    assert Router(geometry_of(grid, "probe_inv", 2)).solve().status == "UNROUTABLE"


def test_unroutable_answer_names_the_steps_of_its_core(grid):
    route = Router(geometry_of(grid, "probe_inv", 2), explain=True).solve()
    assert route.status == "UNROUTABLE"
    assert "trunk A" in route.core and all(isinstance(label, str) for label in route.core)


def test_first_answer_alone_ends_at_the_round_cap(inverter):
    route = Router(inverter, rounds=0).solve()
    assert route.status == "ROUTED"
    assert route.stopped == "round cap"
    assert route.rounds == 0
    assert [step["goal"] for step in route.trace] == ["route"]


# the round that proves the inverter's shortest route is taken from the full run, so a
# change to the search moves it without breaking the count
@pytest.mark.parametrize("before, stopped", [(1, "round cap"), (0, "proven")])
def test_rounds_after_the_first_answer_are_counted(inverter, routed, before, stopped):
    assert routed.stopped == "proven" and routed.rounds > 1
    rounds = routed.rounds - before
    route = Router(inverter, rounds=rounds).solve()
    assert (route.status, route.stopped, route.rounds) == ("ROUTED", stopped, rounds)
    assert len(route.trace) == rounds + 1
    lengths = [step["length"] for step in route.trace if step["goal"] == "length" and step["answer"] == "sat"]
    assert lengths == sorted(lengths, reverse=True) and len(set(lengths)) == len(lengths)


def test_tiny_rlimit_is_undecided(inverter):
    route = Router(inverter, rlimit=1).solve()
    assert route.status == "UNKNOWN"


def test_tiny_rounds_rlimit_keeps_the_first_answer(inverter):
    route = Router(inverter, rounds_rlimit=1).solve()
    assert (route.status, route.stopped, route.rounds) == ("ROUTED", "rlimit", 1)
    assert [step["answer"] for step in route.trace] == ["sat", "unknown"]
    assert route.chosen and route.landings


def test_rounds_share_their_rlimit(inverter, routed):
    # with room for the first round after the answer and half the second, the second runs out
    steps = routed.trace
    assert len(steps) >= 3
    route = Router(inverter, rounds_rlimit=steps[1]["work"] + steps[2]["work"] // 2).solve()
    assert (route.status, route.stopped, route.rounds) == ("ROUTED", "rlimit", 2)
    assert route.trace[:2] == steps[:2]
    assert route.trace[2]["answer"] == "unknown"


def test_rounds_end_proven_or_at_a_limit(routed):
    assert routed.stopped in ("proven", "round cap", "rlimit")
    assert routed.work > 0
    assert routed.rounds <= ROUNDS
    assert sum(step["work"] for step in routed.trace) == routed.work


def test_route_is_repeatable(inverter, routed):
    again = Router(inverter).solve()
    assert (again.chosen, again.trunks) == (routed.chosen, routed.trunks)


def test_drawn_answer_keeps_its_spaces(inverter, routed, grid):
    drawing = draw(inverter, routed, "probe_inv", ["A", "Y", "VDD", "VSS"])
    space = grid.m1_space
    nets = sorted(drawing.metal)
    for net in nets:
        region = drawing.metal[net].merged()
        assert region.notch_check(space).is_empty(), net
        assert region.space_check(space).is_empty() or net in ("VDD", "VSS"), net
    for index, first in enumerate(nets):
        for second in nets[index + 1:]:
            between = drawing.metal[first].merged().separation_check(drawing.metal[second].merged(), space)
            assert between.is_empty(), (first, second)


@pytest.mark.parametrize("dy, gap", [(-5, 180), (0, 180), (155, 92), (179, 19), (180, 0), (400, 0)])
def test_least_gap(dy, gap):
    assert least_gap(dy, 180) == gap
    if 0 < dy < 180:
        assert (gap - 1) ** 2 + dy ** 2 < 180 ** 2 <= gap ** 2 + dy ** 2


def test_extent_encoding():
    context = z3.Context()
    solver = z3.Solver(ctx=context)
    true, false = z3.BoolVal(True, context), z3.BoolVal(False, context)
    negate = Negations(context)
    negate.pair(true, false)
    end = Extent(solver, "end", [0, 100, 200], context, true, false, negate)
    solver.add(z3.Not(end.at[0]), end.at[1])        # the end lies at 100
    assert solver.check() == z3.sat
    model = solver.model()

    def value(item):
        return z3.is_true(model.eval(item, model_completion=True))

    assert value(end.below(150)) and not value(end.below(100)) and not value(end.below(50))
    assert value(end.above(50)) and not value(end.above(100)) and not value(end.above(150))
    assert end.below(0) is false and end.above(200) is false and end.above(-1) is true


def test_run_limit_beside_the_rails(grid, inverter):
    tracks = {track.name: track for track in inverter.tracks}
    assert tracks["t1"].run_limit == 1000 and not tracks["t1"].landing
    assert tracks["b0"].run_limit == 0          # 0.22 um from the VSS rail
    assert tracks["b0"].y - grid.m1_width // 2 - grid.rail_half == grid.rules["M1_e"]


def test_undecided_route_fails_the_cell(grid, monkeypatch):
    model = build.read_cell("probe_inv", grid, ROOT, GENERATOR)[2]
    monkeypatch.setattr(Router, "solve", lambda self: Route("UNKNOWN"))
    with pytest.raises(build.BuildError, match="undecided"):
        build.place_and_route(model, grid, [])


def test_loop_limit_fails_the_cell(grid, monkeypatch):
    model = build.read_cell("probe_inv", grid, ROOT, GENERATOR)[2]
    monkeypatch.setattr(Router, "solve", lambda self: Route("UNROUTABLE"))
    monkeypatch.setattr(build, "LOOP_LIMIT", 1)
    with pytest.raises(build.BuildError, match="no routable order in 1 rounds"):
        build.place_and_route(model, grid, [], limit=1)


def test_unroutable_order_goes_back_as_a_cut(grid, maj3i, monkeypatch):
    refused = []

    def refuse_first(self):
        if not refused:
            refused.append(tuple(column.key() for column in self.geometry.columns))
            return Route("UNROUTABLE", core=["mirror"])
        return Route("ROUTED")

    monkeypatch.setattr(Router, "solve", refuse_first)
    log = []
    placements, geometry, route = build.place_and_route(maj3i, grid, log)
    assert [entry["z3"] for entry in log] == ["UNROUTABLE", "ROUTED"]
    order = tuple(column.key() for column in geometry.columns)
    mirror = tuple(column.mirrored().key() for column in reversed(geometry.columns))
    assert refused[0] not in (order, mirror)


def test_only_the_stage_in_the_core_is_cut(grid, monkeypatch):
    model = build.read_cell("wv_majnp_1", grid)[2]
    seen = []

    def refuse_nstage_once(self):
        seen.append(self.geometry.stages)
        if len(seen) == 1:
            return Route("UNROUTABLE", core=["nstage"])
        return Route("ROUTED")

    monkeypatch.setattr(Router, "solve", refuse_nstage_once)
    log = []
    first = [placer.solve()[0] for placer in (build.Placer(stage, grid, model.inner_nets()) for stage in model.stages)]
    placements, geometry, route = build.place_and_route(model, grid, log)
    assert [entry["z3"] for entry in log] == ["UNROUTABLE", "ROUTED"]
    assert placements[1].key() == first[1].key()            # the P stage keeps its order
    assert placements[0].key() != first[0].key()            # the N stage moves on


def test_core_names_the_stages(grid):
    route = Router(geometry_of(grid, "probe_inv", 2)).solve()
    assert route.status == "UNROUTABLE" and route.core == ["inverter"]


def test_empty_core_ends_the_width(grid, monkeypatch):
    model = build.read_cell("probe_inv", grid, ROOT, GENERATOR)[2]
    monkeypatch.setattr(Router, "solve", lambda self: Route("UNROUTABLE"))
    solves = []
    placer_solve = Placer.solve
    monkeypatch.setattr(Placer, "solve", lambda self: solves.append(list(self.cuts)) or placer_solve(self))
    log = []
    with pytest.raises(build.BuildError, match="no order routes within 2 sites"):
        build.place_and_route(model, grid, log)
    assert [entry["sites"] for entry in log] == [3, 4, 5]
    # the wider passes take the uncut order from the first
    assert solves == [[]]


# further orders after a route short of landings

def short_then(shorts):
    answers = iter(shorts)

    def solve(self):
        return Route("ROUTED", short=next(answers))
    return solve


@pytest.mark.parametrize("more, shorts, attempts, kept", [
    (0, [1, 0], 1, 1),          # no further order is tried
    (1, [1, 0], 2, 0),          # the next order serves every pin
    (1, [1, 2], 2, 1),          # a worse next order is not kept
])
def test_further_orders_are_bounded_by_count(grid, monkeypatch, more, shorts, attempts, kept):
    model = build.read_cell("probe_tgate", grid, ROOT, GENERATOR)[2]
    monkeypatch.setattr(Router, "solve", short_then(shorts))
    monkeypatch.setattr(build, "MORE_ORDERS", more)
    log = []
    placements, geometry, route = build.place_and_route(model, grid, log)
    assert len(log) == attempts
    assert route.short == kept


# a gate that nothing drives

def test_geometry_refuses_a_lone_gate(grid, monkeypatch):
    monkeypatch.setattr(build, "unserved_nets", lambda subckt: [])
    with pytest.raises(CellError, match="net CLKB_cut reaches one gate column"):
        geometry_of(grid, "cut_majnp")


def test_outer_diffusions_keep_the_implant_enclosure_at_both_edges(grid):
    # edge_long fills its 4 sites to 10 nm, and its first column is the longer one
    geometry = geometry_of(grid, "edge_long")
    clearance = grid.rules["pSD_c"] - grid.psd_overhang
    assert geometry.width == 4 * grid.site
    assert min(box.left for box in geometry.activ) >= clearance
    assert max(box.right for box in geometry.activ) <= geometry.width - clearance
