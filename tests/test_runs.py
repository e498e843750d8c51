import copy

import klayout.db as db
import pytest

from test_route import geometry_of
from wuvote.generator import build
from wuvote.generator.cellmodel import CONTACTED
from wuvote.generator.draw import draw
from wuvote.generator.geometry import ACTIV, CONT, M1, POLY, clash
from wuvote.generator.route import RUNS, Router

PORTS = ["A", "Y", "VDD", "VSS"]


def region(boxes):
    found = db.Region()
    for shape in boxes:
        found.insert(db.Box(shape.left, shape.bottom, shape.right, shape.top))
    return found


def pieces(geometry, route):
    """Per routed net, the terminals held by each group of its drawn Metal1 and GatPoly
    that touch, Metal1 and GatPoly joined at a gate contact's Cont."""
    chosen = set(route.chosen)
    found = {}
    for net, placed in route.trunks.items():
        features = [f for f in geometry.features if f.net == net and (f.fixed or f.name in chosen)]
        metal = region([s for f in features for s in f.shapes.get(M1, [])]
                       + [geometry.trunk_box(track, left, right) for track, left, right in placed])
        poly = region([s for f in features for s in f.shapes.get(POLY, [])])
        nodes = [(M1, db.Region(p)) for p in metal.merged().each()] + [(POLY, db.Region(p)) for p in poly.merged().each()]
        parent = list(range(len(nodes)))

        def find(index):
            while parent[index] != index:
                index = parent[index]
            return index

        def under(layer, shape):
            where = region([shape])
            return [i for i, (kind, part) in enumerate(nodes) if kind == layer and not (part & where).is_empty()]

        for feature in features:
            if feature.kind != "contact":
                continue
            for cont in feature.shapes[CONT]:
                joined = under(M1, cont) + under(POLY, cont)
                for index in joined[1:]:
                    parent[find(index)] = find(joined[0])
        holders = {find(i): set() for i in range(len(nodes))}
        for terminal in geometry.terminals:
            if terminal.net != net:
                continue
            if terminal.kind == "gate":
                gate = next(f for f in features if f.name == f"gate {terminal.name}")
                places = under(POLY, gate.shapes[POLY][0])
            else:
                strap = next(f for f in features if f.kind == "strap" and f.terminal == terminal.name)
                places = [i for cont in strap.shapes[CONT] for i in under(M1, cont)]
            for index in places:
                holders[find(index)].add(terminal.name)
        found[net] = sorted(holders.values(), key=sorted)
    return found


def apart(geometry, route):
    """Nets whose drawn shapes are not one piece holding every terminal of the net."""
    found = []
    for net, groups in pieces(geometry, route).items():
        terminals = {t.name for t in geometry.terminals if t.net == net}
        if len(groups) != 1 or groups[0] != terminals:
            found.append(net)
    return found


def assert_runs(route):
    for net, placed in route.trunks.items():
        tracks = [track for track, left, right in placed]
        assert 1 <= len(tracks) <= RUNS and len(set(tracks)) == len(tracks), (net, placed)


def without(geometry, dropped):
    """A copy of the geometry without the features that dropped() picks."""
    found = copy.copy(geometry)
    found.features = [f for f in geometry.features if not dropped(f)]
    return found


# probe_inv at the width it builds at

@pytest.fixture(scope="module")
def narrow(grid):
    return geometry_of(grid, "probe_inv", 3)


@pytest.fixture(scope="module")
def narrow_route(narrow):
    return Router(narrow).solve()


def test_narrow_inverter_is_joined(narrow, narrow_route):
    assert narrow_route.status == "ROUTED"
    assert_runs(narrow_route)
    assert apart(narrow, narrow_route) == []


@pytest.mark.parametrize("net", ["A", "Y"])
def test_a_run_taken_away_leaves_its_net_apart(narrow, narrow_route, net):
    broken = copy.copy(narrow_route)
    broken.trunks = dict(narrow_route.trunks, **{net: narrow_route.trunks[net][1:]})
    assert apart(narrow, broken) == [net]


# a tie keeps GatPoly and gate contacts off (design review V1)

def tie_violations(geometry, route):
    chosen = set(route.chosen)
    drawing = draw(geometry, route, "probe_inv", PORTS)
    ties = region([s for f in geometry.features if f.kind == "tie" and f.name in chosen for s in f.shapes[ACTIV]])
    conts = region([s for f in geometry.features if f.kind == "contact" and f.name in chosen for s in f.shapes[CONT]])
    poly = drawing.shapes["GatPoly"]
    rules = geometry.rules
    found = []
    for name, other, space in (("GatPoly", poly, rules["Gat_d"]), ("Cont", conts, rules["Cnt_e"])):
        if not (ties & other).is_empty() or not ties.separation_check(other, space).is_empty():
            found.append(name)
    return ties, found


def test_chosen_ties_keep_gate_poly_and_contacts_off(narrow, narrow_route):
    ties, found = tie_violations(narrow, narrow_route)
    assert not ties.is_empty()
    assert found == []


def test_a_gate_contact_beside_a_tie_is_seen(narrow, narrow_route):
    # the check above must fail on a contact that the clash step keeps from a chosen tie
    chosen = set(narrow_route.chosen)
    ties = [f for f in narrow.features if f.kind == "tie" and f.name in chosen]
    beside = next(f for f in narrow.features if f.kind == "contact" and f.name not in chosen
                  and any(clash(tie, f, narrow.rules) for tie in ties))
    broken = copy.copy(narrow_route)
    broken.chosen = narrow_route.chosen + [beside.name]
    assert tie_violations(narrow, broken)[1]


# a net whose gates join by runners needs a cut when the first answer leaves a pair apart

@pytest.fixture(scope="module")
def folded(grid):
    return geometry_of(grid, "fold_inv3")


def gate_xs(geometry, net="A"):
    return sorted(t.x for t in geometry.terminals if t.kind == "gate" and t.net == net)


def bridged(geometry):
    """The folded inverter whose second and third gates have no contact of their own and
    reach the first through the N runners alone."""
    first, second, third = gate_xs(geometry)
    kept = {f"runner A n {first}-{second}", f"runner A n {second}-{third}"}
    own = {f"A@g{second}", f"A@g{third}"}
    return without(geometry, lambda f: (f.kind == "runner" and f.name not in kept)
                   or (f.kind == "contact" and f.terminal in own))


def stranded(geometry):
    """As bridged, less the runner to the first gate, so the last two gates cannot be joined."""
    first, second, third = gate_xs(geometry)
    return without(bridged(geometry), lambda f: f.name == f"runner A n {first}-{second}")


@pytest.fixture(scope="module")
def bridged_route(folded):
    return Router(bridged(folded), rounds=0).solve()


def test_pieces_found_on_the_first_answer_are_cut(folded, bridged_route):
    assert bridged_route.status == "ROUTED" and bridged_route.cuts > 0
    assert_runs(bridged_route)
    assert apart(bridged(folded), bridged_route) == []
    first, second, third = gate_xs(folded)
    assert {f"runner A n {first}-{second}", f"runner A n {second}-{third}"} <= set(bridged_route.chosen)


def test_first_answer_without_its_cuts_is_in_pieces(folded, monkeypatch):
    monkeypatch.setattr(Router, "_cuts", lambda self, *args: 0)
    geometry = bridged(folded)
    route = Router(geometry, rounds=0).solve()
    assert route.status == "ROUTED" and route.cuts == 0
    assert apart(geometry, route) == ["A"]


def test_cut_limit_is_a_count(folded, bridged_route):
    needed = bridged_route.cuts
    at = Router(bridged(folded), rounds=0, cuts=needed).solve()
    assert (at.status, at.cuts, at.chosen) == ("ROUTED", needed, bridged_route.chosen)
    past = Router(bridged(folded), rounds=0, cuts=needed - 1).solve()
    assert past.status == "UNKNOWN" and past.cuts >= needed


def test_net_that_cannot_be_joined_is_unroutable(folded):
    route = Router(stranded(folded), rounds=0).solve()
    assert route.status == "UNROUTABLE" and route.cuts > 0
    assert route.core == ["inverter"]


def test_cut_limit_passed_fails_the_cell(grid, monkeypatch):
    class Starved(Router):
        def __init__(self, geometry, **options):
            super().__init__(bridged(geometry), cuts=0, **options)

    monkeypatch.setattr(build, "Router", Starved)
    model = build.read_cell("fold_inv3", grid, build.ROOT, "tests/cases/generator")[2]
    log = []
    with pytest.raises(build.BuildError, match="undecided"):
        build.place_and_route(model, grid, log)
    assert [(entry["z3"], entry["z3_cuts"] > 0) for entry in log] == [("UNKNOWN", True)]


# runners join neighbouring gates of one net, so a route may join some of them only

def test_runners_join_neighbouring_gates(folded):
    first, second, third = gate_xs(folded)
    runners = {f.name: f.terminal for f in folded.features if f.kind == "runner"}
    for side in ("n", "p"):
        assert runners[f"runner A {side} {first}-{second}"] == [f"A@g{first}", f"A@g{second}"]
        assert runners[f"runner A {side} {second}-{third}"] == [f"A@g{second}", f"A@g{third}"]
        assert f"runner A {side} {first}-{third}" not in runners
    assert all(f"{first}-{third}" not in name for name in runners)


def test_route_may_join_two_of_three_gates(folded):
    first, second, third = gate_xs(folded)
    geometry = without(folded, lambda f: (f.kind == "runner" and f.name.endswith(f" {second}-{third}"))
                       or (f.kind == "contact" and f.terminal == f"A@g{first}"))
    route = Router(geometry, rounds=0).solve()
    assert route.status == "ROUTED"
    runners = [name for name in route.chosen if name.startswith("runner ")]
    assert runners and all(name.endswith(f" {first}-{second}") for name in runners)
    assert any(name.startswith(f"contact A@g{third} ") for name in route.chosen)
    assert apart(geometry, route) == []


# unequal fingers at a contacted gap: the wide Activ stops Act.c past its gate and the
# narrow one holds the shared contact

@pytest.fixture(scope="module")
def stepped(grid):
    geometry = geometry_of(grid, "step_nor2")
    return geometry, Router(geometry, rounds=0).solve()


def steps(geometry):
    """(strip, wide column, narrow column) at each contacted gap between unequal fingers."""
    found = []
    for index, gap in enumerate(geometry.gaps):
        for strip in "np":
            left, right = (geometry.columns[k].finger(strip) for k in (index, index + 1))
            if gap == CONTACTED and left and right and left.width != right.width:
                wide, narrow = (index, index + 1) if left.width > right.width else (index + 1, index)
                found.append((strip, wide, narrow))
    return found


def finger_activ(geometry, strip, column):
    finger = geometry.columns[column].finger(strip)
    low, high = geometry.activ_range(finger)
    x = geometry.xs[column]
    return next(b for b in geometry.activ if b.bottom == low and b.top == high and b.left < x < b.right)


def facing_edge(geometry, column, other):
    """x of the column's gate edge that faces the other column."""
    half = geometry.columns[column].length // 2
    return geometry.xs[column] + half if other > column else geometry.xs[column] - half


def shared_terminal(geometry, strip, first, second):
    low, high = sorted((geometry.xs[first], geometry.xs[second]))
    found = [t for t in geometry.terminals if t.kind == "diffusion" and t.strip == strip and low < t.x < high]
    assert len(found) == 1
    return found[0]


def test_the_case_has_one_step(stepped):
    geometry, route = stepped
    found = steps(geometry)
    assert len(found) == 1
    strip, wide, narrow = found[0]
    assert (strip, geometry.columns[wide].finger(strip).width, geometry.columns[narrow].finger(strip).width) == (
        "n", 640, 420)


def test_wide_activ_ends_act_c_past_its_gate(stepped):
    geometry, route = stepped
    strip, wide, narrow = steps(geometry)[0]
    reach = geometry.rules["Act_c"]
    edge = facing_edge(geometry, wide, narrow)
    end = edge + reach if narrow > wide else edge - reach
    box = finger_activ(geometry, strip, wide)
    assert (box.right if narrow > wide else box.left) == end

    # drawn, beside the narrow finger where only the wide one has Activ
    inner = finger_activ(geometry, strip, narrow)
    rows = (box.bottom, inner.bottom) if strip == "n" else (inner.top, box.top)
    left, right = sorted((edge, facing_edge(geometry, narrow, wide)))
    drawing = draw(geometry, route, "step_nor2", ["A", "B", "Y", "VDD", "VSS"])
    beside = drawing.shapes["Activ"].merged() & db.Region(db.Box(left, rows[0], right, rows[1]))
    bounds = beside.bbox()
    assert (bounds.right if narrow > wide else bounds.left) == end


def test_narrow_activ_holds_the_shared_contact(stepped):
    geometry, route = stepped
    strip, wide, narrow = steps(geometry)[0]
    margin = geometry.grid.cont // 2 + geometry.rules["Cnt_c"]
    box = finger_activ(geometry, strip, narrow)
    x = shared_terminal(geometry, strip, wide, narrow).x
    assert (box.left == x - margin) if wide < narrow else (box.right == x + margin)
    rows = next(rows for s, net, at, rows, column in geometry.positions if s == strip and at == x)
    assert rows and all(box.bottom <= y - margin and y + margin <= box.top for y in rows)
    low, high = geometry.activ_range(geometry.columns[wide].finger(strip))
    assert set(rows) < {y for y in geometry.strip_rows(strip) if low <= y - margin and y + margin <= high}


def test_chosen_rows_of_the_shared_diffusion_fit_the_narrow_finger(stepped):
    geometry, route = stepped
    assert route.status == "ROUTED"
    strip, wide, narrow = steps(geometry)[0]
    margin = geometry.grid.cont // 2 + geometry.rules["Cnt_c"]
    low, high = geometry.activ_range(geometry.columns[narrow].finger(strip))
    terminal = shared_terminal(geometry, strip, wide, narrow)
    chosen = [f for f in geometry.features if f.terminal == terminal.name and f.name in route.chosen
              and f.kind == "strap"]
    assert len(chosen) == 1 and chosen[0].rows
    assert all(low <= y - margin and y + margin <= high for y in chosen[0].rows)
    assert_runs(route)
    assert apart(geometry, route) == []
