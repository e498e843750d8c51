from pathlib import Path

from wuvote.generator import build
from wuvote.generator.route import Route, Router

ROOT = Path(__file__).resolve().parent.parent
GENERATOR = "tests/cases/generator"


def refuse_below(sites, grid, refused):
    """A stand-in router that proves every order unroutable below a width and routes it there."""
    def solve(self):
        width = self.geometry.width // grid.site
        if width < sites:
            refused.append((width, tuple(column.key() for column in self.geometry.columns)))
            return Route("UNROUTABLE", core=sorted(set(self.geometry.stages)))
        return Route("ROUTED")
    return solve


def test_an_order_cut_at_one_width_routes_one_site_wider(grid, monkeypatch):
    model = build.read_cell("probe_inv", grid, ROOT, GENERATOR)[2]
    refused = []
    monkeypatch.setattr(Router, "solve", refuse_below(4, grid, refused))
    log = []
    placements, geometry, route = build.place_and_route(model, grid, log)
    assert [(entry["sites"], entry["z3"]) for entry in log] == [(3, "UNROUTABLE"), (3, "UNROUTABLE"), (4, "ROUTED")]
    assert geometry.width == 4 * grid.site
    assert tuple(column.key() for column in geometry.columns) == refused[0][1]


def test_cuts_do_not_outlive_their_width(grid, maj3i, monkeypatch):
    refused = []
    monkeypatch.setattr(Router, "solve", refuse_below(7, grid, refused))
    log = []
    placements, geometry, route = build.place_and_route(maj3i, grid, log)
    assert {width for width, _ in refused} == {6}
    assert log[-1]["sites"] == 7 and log[-1]["z3"] == "ROUTED"
    assert tuple(column.key() for column in geometry.columns) == refused[0][1]

