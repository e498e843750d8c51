import copy
from pathlib import Path

import networkx as nx
import pytest

from wuvote import build
from wuvote.place import Placer
from wuvote.route import Problem, Route, RouteError, Router

ROOT = Path(__file__).resolve().parent.parent
CELL = "wv_maj3i_1"


@pytest.fixture(scope="module")
def problem(grid, stage):
    pmos, nmos, pins = stage
    placement, _ = Placer(pmos, nmos, grid.half_pitch, grid.edge, grid.site).solve()
    slots = placement.slots()
    return Problem(grid, slots, pins, grid.sites(len(slots)) * grid.site)


@pytest.fixture(scope="module")
def router(problem):
    return Router(problem)


@pytest.fixture(scope="module")
def raw(router):
    route = router.solve()
    assert route.status == "ROUTED"
    return route


@pytest.fixture(scope="module")
def tidied(router, raw):
    return router.tidy(copy.deepcopy(raw))


@pytest.fixture
def answer(tidied):
    return copy.deepcopy(tidied)


def row_names(grid):
    return [row.name for row in grid.rows]


def strip_rows(grid, strip):
    return [row for row in grid.rows if row.strip == strip]


def contact_keys(problem):
    """Grid nodes that sit on a diffusion piece, with the net of that piece."""
    keys = {}
    for strip, net, positions, needed in problem.pieces:
        for k in positions:
            for row in strip_rows(problem.grid, strip):
                keys[k, row.name] = net
    return keys


def net_graph(problem, route, net):
    """Metal1 nodes of one net joined to the diffusion pieces and gates they contact."""
    names = row_names(problem.grid)
    rows = {row.name: row for row in problem.grid.rows}
    members = [key for key, owner in route.nodes.items() if owner == net]
    graph = nx.Graph()
    graph.add_nodes_from(members)
    for k, name in members:
        upper = names.index(name) + 1
        for other in [(k + 1, name)] + ([(k, names[upper])] if upper < len(names) else []):
            if route.nodes.get(other) == net:
                graph.add_edge((k, name), other)
    for index, (strip, owner, positions, needed) in enumerate(problem.pieces):
        if owner == net and needed:
            graph.add_node(("diffusion", index))
            for k, name in members:
                if k in positions and rows[name].strip == strip:
                    graph.add_edge(("diffusion", index), (k, name))
    gates = [("gate", k) for k, owner in problem.gates.items() if owner == net]
    for gate in gates:
        graph.add_node(gate)
        for k, name in members:
            if k == gate[1] and rows[name].channel == "middle":
                graph.add_edge(gate, (k, name))
    if net in route.jumpers:
        graph.add_edges_from(zip(gates, gates[1:]))
    rail = {"VSS": names[0], "VDD": names[-1]}.get(net)
    if rail:
        graph.add_edges_from((("rail", net), key) for key in members if key[1] == rail)
    return graph


def free(route, key):
    return key not in route.nodes


def plant_touch(router, route):
    """Put a node of another net just right of the first node that has room."""
    count = len(router.problem.slots)
    for (k, name), net in sorted(route.nodes.items()):
        if k + 1 < count and free(route, (k + 1, name)):
            other = "A" if net != "A" else "B"
            route.nodes[k + 1, name] = other
            return net, other, k, name
    raise AssertionError("no free node beside a routed one")


# the routed answer

def test_answer_is_clean_before_and_after_tidy(router, raw, tidied):
    assert router.problems(raw) == []
    assert router.problems(tidied) == []
    assert tidied.status == "ROUTED"


def test_every_pin_lands_on_its_own_site_column(grid, problem, tidied):
    assert sorted(tidied.pads) == sorted(problem.pins)
    columns = [x for x, _ in tidied.pads.values()]
    assert all(x % grid.site == 0 and 0 < x < problem.width for x in columns)
    assert len(set(columns)) == len(columns)
    rows = {row.name: row for row in grid.rows}
    assert all(rows[name].pad for _, name in tidied.pads.values())


def test_tidy_adds_only_diffusion_contacts(problem, raw, tidied):
    contacts = contact_keys(problem)
    added = {key: net for key, net in tidied.nodes.items() if raw.nodes.get(key) != net}
    assert all(contacts.get(key) == net for key, net in added.items()), added
    removed = [key for key, net in raw.nodes.items() if tidied.nodes.get(key) != net]
    assert removed
    assert tidied.pads == raw.pads and tidied.jumpers == raw.jumpers


def test_tidy_refuses_a_broken_answer(router, answer):
    plant_touch(router, answer)
    with pytest.raises(RouteError, match="breaks its own rules"):
        router.tidy(answer)


def test_tidy_leaves_an_unrouted_answer_alone(router):
    route = Route("UNROUTABLE")
    assert router.tidy(route) is route and route.nodes == {}


# planted faults

def test_neighbours_of_two_nets_in_a_row(router, answer):
    net, other, k, name = plant_touch(router, answer)
    assert f"{net} and {other} touch at {k},{name}" in router.problems(answer)


def test_diffusion_piece_without_contact(router, problem, answer):
    index, (strip, net, positions, _) = next((index, piece) for index, piece in enumerate(problem.pieces)
                                             if piece[3] and piece[1] not in ("VDD", "VSS"))
    for k in positions:
        for row in strip_rows(problem.grid, strip):
            if answer.nodes.get((k, row.name)) == net:
                del answer.nodes[k, row.name]
    assert f"{net} does not reach its diffusion at {index}" in router.problems(answer)


def test_net_cut_in_two(router, problem, answer):
    cuts = []
    for net in problem.nets:
        graph = net_graph(problem, answer, net)
        for key in sorted(key for key in graph if isinstance(key[0], int) and graph.degree(key) == 2):
            rest = graph.copy()
            rest.remove_node(key)
            parts = list(nx.connected_components(rest))
            if len(parts) == 2 and all(any(isinstance(item[0], str) for item in part) for part in parts):
                cuts.append((net, key))
    assert cuts
    net, key = cuts[0]
    del answer.nodes[key]
    assert f"{net} is in pieces" in router.problems(answer)


def island_site(router, answer, length):
    """A free run of nodes on one row with no Metal1 around it."""
    names = row_names(router.grid)
    for i, name in enumerate(names):
        for k in range(len(router.problem.slots) - length + 1):
            keys = [(k + step, name) for step in range(length)]
            around = [(k - 1, name), (k + length, name)]
            around += [(k + step, names[j]) for step in range(length) for j in (i - 1, i + 1) if 0 <= j < len(names)]
            if all(free(answer, key) for key in keys + around):
                return keys
    raise AssertionError(f"no free run of {length} nodes for an island")


def test_metal1_island_of_two_nodes(router, answer):
    for key in island_site(router, answer, 2):
        answer.nodes[key] = "A"
    assert "A has a Metal1 island of 2 nodes" in router.problems(answer)


def test_island_of_three_nodes_meets_the_area_rule(router, answer):
    for key in island_site(router, answer, 3):
        answer.nodes[key] = "A"
    found = router.problems(answer)
    assert "A is in pieces" in found
    assert not any("island" in line for line in found)


@pytest.mark.parametrize("row, net", [("t1", "Y"), ("b0", "VSS")])
@pytest.mark.parametrize("length, too_long", [(3, False), (4, True)])
def test_run_beside_a_rail(router, answer, row, net, length, too_long):
    count = len(router.problem.slots)
    start = next(k for k in range(1, count - length)
                 if all(free(answer, (k + step, row)) for step in range(-1, length + 1)))
    for step in range(length):
        answer.nodes[start + step, row] = net
    found = router.problems(answer)
    assert (f"{net} runs too long on {row}" in found) == too_long


def test_t1_carries_the_wide_metal_limit(grid):
    limits = {row.name: row.run_limit for row in grid.rows}
    assert limits["t1"] == grid.m1_run_limit == 1000
    assert (grid.m1_run_limit - grid.node_width) // grid.half_pitch + 1 == 3


def test_two_pins_in_one_column(router, answer):
    first, second = sorted(answer.pads)[:2]
    answer.pads[second] = (answer.pads[first][0], answer.pads[second][1])
    found = router.problems(answer)
    assert any(line.startswith("pins ") and "share the column" in line
               and {first, second} <= set(line.split()) for line in found), found


def test_landing_too_close_to_another_net(grid, router, problem, answer):
    names = row_names(grid)
    rows = {row.name: row for row in grid.rows}
    placed = None
    for net, (x, name) in sorted(answer.pads.items()):
        i = names.index(name)
        for j in (i - 1, i + 1):
            if not 0 <= j < len(names):
                continue
            k = min(range(len(problem.slots)), key=lambda k: abs(problem.x(k) - x))
            if free(answer, (k, names[j])):
                placed = net, x, name, (k, names[j])
                break
        if placed:
            break
    assert placed
    net, x, name, key = placed

    # the node must sit inside the keep-out of the landing
    overlap = grid.pad[0] // 2 + grid.node_width // 2 - abs(problem.x(key[0]) - x)
    gap = abs(rows[key[1]].y - rows[name].y) - grid.pad[1] // 2 - grid.m1_width // 2
    assert overlap > 0 and 0 < gap < grid.m1_space

    other = next(pin for pin in sorted(problem.pins) if pin != net)
    answer.nodes[key] = other
    assert f"landing of {net} is too close to {other} at {key[0]},{key[1]}" in router.problems(answer)


def test_jumpers_on_one_side_overlap(router, problem, answer):
    spans = {}
    for k, net in problem.gates.items():
        spans.setdefault(net, []).append(k)
    pair = next((a, b) for a in sorted(answer.jumpers) for b in sorted(answer.jumpers)
                if a < b and not (max(spans[a]) < min(spans[b]) or max(spans[b]) < min(spans[a])))
    side = answer.jumpers[pair[0]]
    answer.jumpers[pair[1]] = side
    found = router.problems(answer)
    assert any(line.startswith("jumpers of ") and line.endswith(" overlap") for line in found), found


# solver outcomes

def test_tiny_rlimit_is_unknown(problem):
    route = Router(problem, rlimit=1000).solve()
    assert route.status == "UNKNOWN"
    assert route.nodes == {} and route.pads == {}


def test_unknown_route_fails_the_build(grid, stage, monkeypatch):
    pmos, nmos, pins = stage
    monkeypatch.setattr(build, "Router", lambda problem: Router(problem, rlimit=1000))
    with pytest.raises(build.BuildError, match="z3 reached its limit"):
        build.place_and_route(CELL, grid, pmos, nmos, pins, [])


def test_one_landing_column_for_four_pins_is_unroutable(grid, problem, monkeypatch):
    monkeypatch.setattr(Router, "pad_sites", lambda self: [3 * grid.site])
    route = Router(problem).solve()
    assert route.status == "UNROUTABLE"


def test_route_is_repeatable(problem, raw):
    again = Router(problem).solve()
    assert again.status == "ROUTED"
    assert again.nodes == raw.nodes
    assert again.pads == raw.pads and again.jumpers == raw.jumpers
