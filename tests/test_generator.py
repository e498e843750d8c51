import copy
import json
import shutil
from pathlib import Path

import pytest

from wuvote.generator import build, template
from wuvote import pending
from wuvote.checks.connect import check
from wuvote.generator.route import Router

ROOT = Path(__file__).resolve().parent.parent
GENERATOR = ROOT / "tests" / "cases" / "generator"
PROBES = ["probe_inv", "probe_tgate", "probe_invchain"]


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    out = tmp_path_factory.mktemp("probes")
    summaries = {cell: build.build(cell, out, folder="tests/cases/generator") for cell in PROBES}
    return out, summaries


@pytest.mark.parametrize("cell", PROBES)
def test_probe_builds_and_connects(built, cell):
    out, summaries = built
    report = check(out / "gds" / f"{cell}.gds", GENERATOR / f"{cell}.cdl", cell)
    assert report.ok, report.lines
    assert (out / "connect" / f"{cell}.txt").read_text().startswith(f"PASS {cell}")
    assert all(stage["status"] == "OPTIMAL" for stage in summaries[cell]["stages"])


def test_inverter_chain_folds_and_lengthens(built):
    out, summaries = built
    report = check(out / "gds" / "probe_invchain.gds", GENERATOR / "probe_invchain.cdl", "probe_invchain")
    assert report.ok, report.lines
    # the last inverter is drawn as two fingers each side, 0.5 um long like the rest
    assert sum("nmos" in line and "W 0.640 L 0.500" in line for line in report.lines) == 5
    assert sum("pmos" in line and "W 0.940 L 0.500" in line for line in report.lines) == 5
    assert summaries["probe_invchain"]["fingers"] == 10 and summaries["probe_invchain"]["devices"] == 8


def test_transmission_gate_splits_its_column(built):
    out, summaries = built
    stage = next(s for s in summaries["probe_tgate"]["stages"] if s["stage"] == "pass")
    assert [name for name, flip in stage["order"]] == ["MN0", "MP0"]


# placement status against the listed misses

def summary(status, cell="nokit_cell", stage="mirror"):
    return {"cell": cell, "stages": [{"stage": stage, "status": status}]}


def test_stage_short_of_its_optimum_fails_unless_listed():
    assert build.unlisted(summary("FEASIBLE"), set()) == [
        "stage mirror ended FEASIBLE and library:miss:place_nokit_cell_mirror is not listed"]
    assert build.unlisted(summary("FEASIBLE"), {"place_nokit_cell_mirror"}) == []


def test_listed_stage_that_is_optimal_must_be_dropped():
    assert build.unlisted(summary("OPTIMAL"), {"place_nokit_cell_mirror"}) == [
        "stage mirror is OPTIMAL, so library:miss:place_nokit_cell_mirror must be dropped"]
    assert build.unlisted(summary("OPTIMAL"), set()) == []


def test_feasible_stage_fails_the_command(monkeypatch, tmp_path):
    monkeypatch.setattr(build, "build", lambda cell, out, root, folder="cells": summary("FEASIBLE", cell) | {
        "sites": 1, "area_um2": 1.0, "attempts": [], "cpu_seconds": 0.0})
    monkeypatch.setattr(build, "listed_misses", lambda root: set())
    assert build.main(["nokit_cell", "--out", str(tmp_path)]) == 1


def test_listed_misses_are_read_from_pending(tmp_path):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "pending").write_text(
        "library:miss:place_wv_majnp_1_nstage   short of its optimum\n"
        "library:miss:landings_wv_majnp_1       one landing on A\n"
        "library:miss:other                     something else\n# library:miss:place_commented out\n")
    assert build.listed_misses(tmp_path) == {"place_wv_majnp_1_nstage", "landings_wv_majnp_1"}


def test_pins_short_of_landings_fail_unless_listed():
    record = summary("OPTIMAL") | {"landings": {"A": [480], "Y": [480, 960]}}
    assert build.unlisted(record, set()) == [
        "pins A have fewer than 2 landings and library:miss:landings_nokit_cell is not listed"]
    assert build.unlisted(record, {"landings_nokit_cell"}) == []
    served = summary("OPTIMAL") | {"landings": {"A": [480, 960], "Y": [480, 960]}}
    assert build.unlisted(served, {"landings_nokit_cell"}) == [
        "every pin has 2 landings, so library:miss:landings_nokit_cell must be dropped"]


def test_met_miss_fails_only_an_exact_build():
    served = summary("OPTIMAL") | {"landings": {"A": [480, 960]}}
    listed = {"landings_nokit_cell", "place_nokit_cell_mirror"}
    assert len(build.unlisted(served, listed)) == 2
    assert build.unlisted(served, listed, exact=False) == []
    assert build.unlisted(summary("FEASIBLE"), set(), exact=False) != []


def test_missing_pending_fails(tmp_path):
    with pytest.raises(pending.PendingError, match="does not exist"):
        build.listed_misses(tmp_path)
    assert build.main(["nokit_cell", "--out", str(tmp_path / "out"), "--root", str(tmp_path)]) == 1


# a cell that does not route keeps the record of its attempts; the reset flip-flop probe is
# attempted by the probes stage alone, once per run

class Contactless(Router):
    """A router offered no gate contact, which leaves the inverter's gate unreachable."""

    def __init__(self, geometry, **options):
        stripped = copy.copy(geometry)
        stripped.features = [f for f in geometry.features if f.kind != "contact"]
        super().__init__(stripped, **options)


def test_failed_build_keeps_its_attempts(tmp_path, monkeypatch):
    monkeypatch.setattr(build, "Router", Contactless)
    folder = tmp_path / "tests" / "cases" / "generator"
    folder.mkdir(parents=True)
    shutil.copy(GENERATOR / "probe_inv.cdl", folder)
    (folder / "probe_inv.toml").write_text("attempts = 1\n" + (GENERATOR / "probe_inv.toml").read_text())
    with pytest.raises(build.BuildError, match="no routable order in 1 rounds"):
        build.build("probe_inv", tmp_path / "out", root=tmp_path, folder="tests/cases/generator")
    record = json.loads((tmp_path / "out" / "place" / "probe_inv.json").read_text())
    assert record["status"] == "FAILED" and record["devices"] == 2 and record["cpu_seconds"] > 0
    assert [attempt["z3"] for attempt in record["attempts"]] == ["UNROUTABLE"]


def test_flip_flop_probe_is_bounded_and_listed():
    source = build.read_source("probe_dfrbq", ROOT, "tests/cases/generator")
    assert source["attempts"] == 2
    assert len(build.read_cell("probe_dfrbq", template.load(), ROOT, "tests/cases/generator")[1].devices) == 26
    assert "build_probe_dfrbq" in build.listed_misses()


def failing(cell, out, root, folder="cells"):
    raise build.BuildError(f"{cell}: no order routes")


@pytest.mark.parametrize("misses, code", [(set(), 1), ({"build_nokit_cell"}, 0)])
def test_listed_build_miss_passes_the_command(monkeypatch, tmp_path, misses, code):
    monkeypatch.setattr(build, "build", failing)
    monkeypatch.setattr(build, "listed_misses", lambda root: misses)
    assert build.main(["nokit_cell", "--out", str(tmp_path), "--exact-misses"]) == code


def test_listed_build_miss_that_builds_fails_an_exact_command(monkeypatch, tmp_path):
    monkeypatch.setattr(build, "build", lambda cell, out, root, folder="cells": summary("OPTIMAL", cell) | {
        "sites": 1, "area_um2": 1.0, "attempts": [], "cpu_seconds": 0.0})
    monkeypatch.setattr(build, "listed_misses", lambda root: {"build_nokit_cell"})
    assert build.main(["nokit_cell", "--out", str(tmp_path), "--exact-misses"]) == 1
    assert build.main(["nokit_cell", "--out", str(tmp_path)]) == 0
