import itertools
from pathlib import Path

import pytest

from wuvote import build
from wuvote.place import Column, Placement, Placer, PlaceError, SUPPLIES, devices_of, signature_of
from wuvote.route import Problem, Route, Router

ROOT = Path(__file__).resolve().parent.parent
CELL = "wv_maj3i_1"


@pytest.fixture(scope="module")
def devices(stage):
    pmos, nmos, _ = stage
    return pmos, nmos


def every_order(pmos, nmos):
    """Every pairing, order and flip of the paired columns, as (columns, breaks)."""
    for order in itertools.permutations(pmos):
        choices = [[n for n in nmos if n.gate == p.gate] for p in order]
        for partners in itertools.product(*choices):
            if len(set(partner.name for partner in partners)) != len(partners):
                continue
            for flips in itertools.product((False, True), repeat=2 * len(order)):
                columns = [Column(p.gate, p, flips[2 * i], n, flips[2 * i + 1])
                           for i, (p, n) in enumerate(zip(order, partners))]
                breaks = [left.sides(s)[1] != right.sides(s)[0] and True or False
                          for left, right in zip(columns, columns[1:]) for s in "np"]
                breaks = [breaks[2 * i] or breaks[2 * i + 1] for i in range(len(columns) - 1)]
                yield columns, breaks


def spans(columns):
    where = {}
    for p, column in enumerate(columns):
        where.setdefault(column.gate, []).append(2 * p + 1)
        for strip in "np":
            left, right = column.sides(strip)
            where.setdefault(left, []).append(2 * p)
            where.setdefault(right, []).append(2 * p + 2)
    return sum(max(slots) - min(slots) for net, slots in where.items() if net not in SUPPLIES)


def test_enumeration_finds_the_placer_optimum(grid, devices):
    pmos, nmos = devices
    classes = {}
    for columns, breaks in every_order(pmos, nmos):
        placement = Placement(columns, breaks)
        signature = placement.signature()
        sites = grid.sites(placement.positions)
        cost = (sites, spans(columns))
        if signature not in classes or classes[signature][0] > cost:
            classes[signature] = (cost, placement)
    narrowest = min(cost[0] for cost, _ in classes.values())
    assert narrowest == 7
    unbroken = [signature for signature, (cost, placement) in classes.items() if not any(placement.breaks)]
    assert len(unbroken) == 14

    # route in the order of cost until one routes: that is what the placer must return
    found = None
    for signature, (cost, placement) in sorted(classes.items(), key=lambda item: (item[1][0], item[0].__repr__())):
        problem = Problem(grid, placement.slots(), ["A", "B", "C", "Y"], cost[0] * grid.site)
        route = Router(problem).solve()
        assert route.status in ("ROUTED", "UNROUTABLE")
        if route.status == "ROUTED":
            found = cost
            break
    log = []
    placement, problem, route, statuses = build.place_and_route(CELL, grid, pmos, nmos, ["A", "B", "C", "Y"], log)
    assert statuses[-1] == "OPTIMAL"
    assert (problem.width // grid.site, spans(placement.columns)) == found
    assert classes[placement.signature()][0] == found


def test_placer_is_optimal_and_repeatable(grid, devices):
    pmos, nmos = devices
    results = []
    for _ in range(2):
        placer = Placer(pmos, nmos, grid.half_pitch, grid.edge, grid.site)
        placement, status = placer.solve()
        assert status == "OPTIMAL"
        results.append(placement.signature())
    assert results[0] == results[1]


def test_a_cut_order_comes_back_neither_way(grid, devices):
    pmos, nmos = devices
    placer = Placer(pmos, nmos, grid.half_pitch, grid.edge, grid.site)
    first, _ = placer.solve()
    placer.cut(first)
    second, status = placer.solve()
    assert status == "OPTIMAL"
    assert second.signature() not in (first.signature(), tuple(reversed(first.signature())))
    assert second.objective >= first.objective


def test_unroutable_order_goes_back_as_a_cut(grid, devices, monkeypatch):
    pmos, nmos = devices
    refused = []
    solve = Router.solve

    def refuse_first(self):
        signature = signature_of(self.problem.slots)
        if not refused:
            refused.append(signature)
            return Route("UNROUTABLE")
        return solve(self)

    monkeypatch.setattr(Router, "solve", refuse_first)
    log = []
    placement, problem, route, statuses = build.place_and_route(CELL, grid, pmos, nmos, ["A", "B", "C", "Y"], log)
    assert len(statuses) == 2
    assert placement.signature() not in (refused[0], tuple(reversed(refused[0])))
    assert "UNROUTABLE" in log[0]


def test_undecided_route_fails_the_cell(grid, devices, monkeypatch):
    pmos, nmos = devices
    monkeypatch.setattr(Router, "solve", lambda self: Route("UNKNOWN"))
    with pytest.raises(build.BuildError, match="limit"):
        build.place_and_route(CELL, grid, pmos, nmos, ["A", "B", "C", "Y"], [])


def test_loop_limit_fails_the_cell(grid, devices, monkeypatch):
    pmos, nmos = devices
    monkeypatch.setattr(Router, "solve", lambda self: Route("UNROUTABLE"))
    monkeypatch.setattr(build, "LOOP_LIMIT", 3)
    with pytest.raises(build.BuildError, match="no routable order"):
        build.place_and_route(CELL, grid, pmos, nmos, ["A", "B", "C", "Y"], [])


def test_unpaired_gate_is_refused(devices):
    pmos, nmos = devices
    with pytest.raises(PlaceError, match="pairs every column"):
        class Lopsided:
            name = "nokit_lopsided"
            devices = tuple(pmos + nmos[1:])
        devices_of(Lopsided)
