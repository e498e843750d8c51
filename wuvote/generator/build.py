import argparse
import json
import math
import sys
import time
import tomllib
from pathlib import Path

from ..checks import connect, netlist
from .. import pending
from . import template
from .cellmodel import SUPPLIES, Cell, CellError, Stage, fold
from .draw import DrawError, draw, write_gds
from .geometry import Geometry
from .lef import write_lef
from .place import PlaceError, Placer, covered, held, joined, stage_gaps
from .route import LANDINGS, RouteError, Router

ROOT = Path(__file__).resolve().parents[2]
LOOP_LIMIT = 40
PROGRESS = False
MORE_ORDERS = 3     # attempts after a route that leaves pins with one landing, for one with fewer
SLACK = 2           # sites beyond the narrowest placement the loop may add before it gives up


class BuildError(Exception):
    pass


def read_source(cell, root=ROOT, folder="cells"):
    path = root / folder / f"{cell}.toml"
    try:
        source = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise BuildError(f"{cell}: no generator source at {folder}/{cell}.toml")
    except tomllib.TOMLDecodeError as error:
        raise BuildError(f"{folder}/{cell}.toml cannot be read: {error}")
    if source.get("cell") != cell:
        raise BuildError(f"{folder}/{cell}.toml names the cell {source.get('cell')!r}")
    return source


def read_cell(cell, grid, root=ROOT, folder="cells"):
    """The generator's model of a cell: its stages of fingers, from the source and the CDL."""
    source = read_source(cell, root, folder)
    subckt = netlist.read_subckt(root / source["schematic"], cell)
    inputs, outputs = list(source["inputs"]), list(source["outputs"])
    if set(subckt.ports) != set(inputs) | set(outputs) | {"VDD", "VSS"}:
        raise BuildError(f"{cell}: the source's pins {sorted(inputs + outputs)} differ from the schematic's ports")
    problems = unserved_nets(subckt)
    if problems:
        raise BuildError(f"{cell}: " + "; ".join(problems))
    devices = {device.name: device for device in subckt.devices}
    stages, seen = [], set()
    for entry in source.get("stage", []):
        names = entry.get("devices", [])
        missing = sorted(set(names) - set(devices))
        if missing:
            raise BuildError(f"{cell}: stage {entry.get('name')} names devices that the schematic lacks: "
                             f"{', '.join(missing)}")
        twice = sorted(set(names) & seen)
        if twice:
            raise BuildError(f"{cell}: {', '.join(twice)} stand in more than one stage")
        seen |= set(names)
        try:
            fingers = [finger for name in names for finger in fold(devices[name], grid)]
        except CellError as error:
            raise BuildError(f"{cell}: {error}")
        splits = [tuple(pair) for pair in entry.get("split", [])]
        stages.append(Stage(entry["name"], fingers, splits))
    left = sorted(set(devices) - seen)
    if left or not stages:
        raise BuildError(f"{cell}: devices in no stage: {', '.join(left) or 'every one'}")
    return source, subckt, Cell(cell, list(subckt.ports), inputs, outputs, stages)


def unserved_nets(subckt):
    """Nets that the generator cannot serve: a pin that reaches no device, and an inner net
    of gates alone, which nothing drives and which has no trunk when it is one gate. A lone
    drain or source is drawn as a bare diffusion, as the planted cut faults need."""
    terminals = {}
    for device in subckt.devices:
        for role, net in (("drain", device.drain), ("gate", device.gate), ("source", device.source)):
            terminals.setdefault(net, []).append((role, device.name))
    found = []
    for net in subckt.ports:
        if net not in SUPPLIES and net not in terminals:
            found.append(f"pin {net} reaches no device")
    for net, where in sorted(terminals.items()):
        if net in SUPPLIES or net in subckt.ports or any(role != "gate" for role, _ in where):
            continue
        devices = ", ".join(name for _, name in where)
        if len(where) == 1:
            found.append(f"net {net} reaches only the gate of {devices}, so nothing drives it")
        else:
            found.append(f"net {net} reaches only the gates of {devices}, so nothing drives it")
    return found


def place_and_route(cell, grid, log, limit=LOOP_LIMIT):
    """The narrowest order that routes. Each width from the narrowest placement up to SLACK
    sites more is tried with the orders that fit it. z3 takes the order of each stage as an
    assumption, and an unroutable answer cuts only the stages in its unsat core, which are
    placed again; the width is used up when none of them has another order. A cut holds at
    the width and the drawn gaps of the stage where z3 proved it, and the cuts are cleared
    when the cell is widened. A route that leaves pins short of their landings is kept while
    up to MORE_ORDERS further orders of its width are tried for fewer."""
    inner = cell.inner_nets()
    widest = max(range(len(cell.stages)), key=lambda index: len(cell.stages[index].fingers))
    attempts, rounds, narrowest, best, extra = 0, 0, None, None, 0
    # CP-SAT answers a stage with the same cuts in force the same way, so a wider pass that
    # walks through the orders of the last one takes its answers from here
    solved = {}

    def solve(index, placer, cuts):
        key = (index, cuts)
        if key not in solved:
            placer.hold(cuts)
            solved[key] = placer.solve()
        return solved[key]

    def move(index, sites):
        cuts = held(placers[index], placements, index, inner, grid, sites)
        placement, statuses = solve(index, placers[index], cuts)
        if placement is None or placement.key() == placements[index].key():
            return False
        placements[index] = placement
        return True

    def fits(trial, sites):
        return math.ceil(joined(trial, inner, grid)[4] / grid.site) <= sites

    for slack in range(SLACK + 1):
        placers = [Placer(stage, grid, inner) for stage in cell.stages]
        placements = []
        for index, placer in enumerate(placers):
            placement, statuses = solve(index, placer, frozenset())
            if placement is None:
                raise BuildError(f"{cell.name}: CP-SAT ended {statuses[-1]} on stage {placer.stage.name}")
            placements.append(placement)
        while True:
            columns, gaps, stages, xs, extent = joined(placements, inner, grid)
            natural = math.ceil(extent / grid.site)
            narrowest = natural if narrowest is None else narrowest
            sites = narrowest + slack
            if natural > sites:
                break
            rounds += 1
            if rounds > limit:
                if best is not None:
                    return best
                raise BuildError(f"{cell.name}: no routable order in {limit} rounds of the place and route loop")

            # a stage placed while its cut was not in force comes back to the gaps of that cut
            # when another stage moves, and it is moved on without asking z3 again
            drawn = stage_gaps(placements, inner, grid, sites * grid.site)
            stale = [index for index, placer in enumerate(placers)
                     if covered(placer, placements[index], drawn[index], sites)]
            if any([move(index, sites) for index in stale]):
                continue

            attempts += 1
            columns, gaps, stages, xs, extent = joined(placements, inner, grid, room=sites * grid.site)
            started = time.process_time()
            geometry = Geometry(grid, cell, columns, gaps, xs, sites, stages)
            route = Router(geometry).solve()
            seconds = time.process_time() - started
            order = " ".join("/".join(sorted({f.gate for f in column.fingers})) for column in columns)
            if PROGRESS:
                print(f"{cell.name} attempt {attempts}: {sites} sites, z3 {route.status} in {seconds:.1f} s",
                      file=sys.stderr, flush=True)
            log.append({"attempt": attempts, "sites": sites, "order": order, "gaps": gaps,
                        "cp_sat": [p.solves for p in placements], "z3": route.status,
                        "z3_rounds": route.rounds, "z3_work": route.work, "z3_stopped": route.stopped,
                        "z3_core": route.core, "z3_short": route.short, "z3_length": route.length,
                        "z3_cuts": route.cuts,
                        "seconds": round(seconds, 2)})
            if route.status == "UNKNOWN":
                raise BuildError(f"{cell.name}: z3 undecided at its rlimit of {route.rlimit} on order {order}")
            if best is not None:
                extra += 1
            if route.status == "ROUTED" and (best is None or route.short < best[2].short):
                best = (list(placements), geometry, route)
            if best is not None and (best[2].short == 0 or extra >= MORE_ORDERS):
                return best

            # an unroutable order is cut only from the stages in z3's unsat core; a routed one
            # that is short of landings moves the widest stage on
            if route.status == "ROUTED":
                moving = [widest]
            else:
                moving = [index for index, stage in enumerate(cell.stages) if stage.name in route.core]
            # a stage of the core whose next order would widen the cell keeps its order while
            # another stage of the core can move within the width
            moved = False
            for index in moving:
                kept = (list(placers[index].cuts), placements[index])
                placers[index].cut(placements[index], sites, drawn[index])
                if move(index, sites) and fits(placements, sites):
                    moved = True
                    continue
                placers[index].cuts[:] = kept[0]
                placements[index] = kept[1]
            if not moved:
                for index in moving:
                    placers[index].cut(placements[index], sites, drawn[index])
                    moved = move(index, sites) or moved
            if not moved:
                break
        if best is not None:
            return best
    raise BuildError(f"{cell.name}: no order routes within {SLACK} sites of the narrowest placement "
                     f"({narrowest} sites) after {attempts} attempts")


def listed_misses(root=ROOT):
    return pending.misses(root / "signoff" / "pending", ["place_", "landings_", "build_"])


def build(cell, out, root=ROOT, grid=None, folder="cells"):
    grid = grid or template.load()
    started = time.process_time()
    source, subckt, model = read_cell(cell, grid, root, folder)
    log = []
    limit = source.get("attempts", LOOP_LIMIT)
    try:
        placements, geometry, route = place_and_route(model, grid, log, limit)
    except BuildError:
        # the attempts of a cell that does not route are kept for its record
        (out / "place").mkdir(parents=True, exist_ok=True)
        (out / "place" / f"{cell}.json").write_text(json.dumps(
            {"cell": cell, "status": "FAILED", "devices": len(subckt.devices), "fingers": len(model.fingers),
             "attempts": log, "cpu_seconds": round(time.process_time() - started, 2)}, indent=1) + "\n")
        raise
    seconds = time.process_time() - started

    for part in ("place", "route", "gds", "lef", "connect"):
        (out / part).mkdir(parents=True, exist_ok=True)
    sites = geometry.width // grid.site
    summary = {
        "cell": cell, "sites": sites, "width_um": geometry.width / 1000,
        "area_um2": round(geometry.width * grid.height / 1e6, 4),
        "devices": len(subckt.devices), "fingers": len(model.fingers),
        "stages": [{"stage": p.stage, "status": p.status, "cp_sat": p.solves, "width_nm": p.width,
                    "span_nm": p.span, "gaps": p.gaps,
                    "order": [[finger.name if finger else "", flip] for column in p.columns
                              for finger, flip in ((column.n, column.n_flip), (column.p, column.p_flip))]}
                   for p in placements],
        "z3": {"status": route.status, "rounds": route.rounds, "stopped": route.stopped,
               "work": route.work, "rlimit": route.rlimit, "rounds_rlimit": route.rounds_rlimit, "trace": route.trace},
        "landings": route.landings,
        "trunk_nm": sum(right - left for placed in route.trunks.values() for track, left, right in placed),
        "runs": sum(len(placed) for placed in route.trunks.values()),
        "cuts": route.cuts,
        "attempts": log, "cpu_seconds": round(seconds, 2),
    }
    (out / "place" / f"{cell}.json").write_text(json.dumps(summary, indent=1) + "\n")
    (out / "route" / f"{cell}.json").write_text(json.dumps(
        {"cell": cell, "width": geometry.width, "trunks": route.trunks, "chosen": sorted(route.chosen)}, indent=1) + "\n")
    lines = [f"{cell} {p.stage}: {p.status}, {len(p.solves)} CP-SAT solves ({', '.join(p.solves)}), "
             f"{sites} sites" for p in placements]
    (out / "place" / f"{cell}.status").write_text("\n".join(lines) + "\n")

    drawing = draw(geometry, route, cell, sorted(subckt.ports))
    gds = out / "gds" / f"{cell}.gds"
    write_gds(drawing, gds, sorted(subckt.ports))
    write_lef(drawing, out / "lef" / f"{cell}.lef", subckt.ports, model.inputs, model.outputs,
              f"{folder}/{cell}.toml and {source['schematic']}")

    report = connect.check(gds, root / source["schematic"], cell)
    (out / "connect" / f"{cell}.txt").write_text("\n".join(report.lines) + "\n")
    if not report.ok:
        raise BuildError("\n".join(report.lines))
    return summary


def unlisted(summary, misses, exact=True):
    """Stages short of their optimum and pins short of their landings that signoff/pending
    does not list, and listed ones that are met."""
    found = []
    key = f"landings_{summary['cell']}"
    short = sorted(pin for pin, columns in summary.get("landings", {}).items() if len(columns) < LANDINGS)
    if short and key not in misses:
        found.append(f"pins {', '.join(short)} have fewer than {LANDINGS} landings and library:miss:{key} is not listed")
    if exact and not short and key in misses:
        found.append(f"every pin has {LANDINGS} landings, so library:miss:{key} must be dropped")
    for stage in summary["stages"]:
        key = f"place_{summary['cell']}_{stage['stage']}"
        if stage["status"] != "OPTIMAL" and key not in misses:
            found.append(f"stage {stage['stage']} ended {stage['status']} and library:miss:{key} is not listed")
        if exact and stage["status"] == "OPTIMAL" and key in misses:
            found.append(f"stage {stage['stage']} is OPTIMAL, so library:miss:{key} must be dropped")
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m wuvote.generator.build")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--out", default=str(ROOT / "build"))
    parser.add_argument("--root", default=str(ROOT))
    parser.add_argument("--sources", default="cells", help="folder of the generator sources, under the root")
    parser.add_argument("--progress", action="store_true", help="print each attempt of the place and route loop")
    parser.add_argument("--exact-misses", action="store_true",
                        help="also fail on a listed placement or landing miss that the build no longer shows")
    args = parser.parse_args(argv)
    global PROGRESS
    PROGRESS = args.progress
    failed = False
    folder = Path(args.out) / "place"
    try:
        misses = listed_misses(Path(args.root))
    except pending.PendingError as error:
        print(f"FAIL: {error}", file=sys.stderr)
        return 1
    for cell in args.cells:
        try:
            summary = build(cell, Path(args.out), Path(args.root), folder=args.sources)
        except (BuildError, PlaceError, RouteError, DrawError, CellError, netlist.NetlistError,
                template.TemplateError) as error:
            listed = f"build_{cell}" in misses
            print(f"{'listed miss' if listed else 'FAIL'} {cell}: {error}", file=sys.stderr)
            folder.mkdir(parents=True, exist_ok=True)
            first = str(error).splitlines()[0] if str(error) else type(error).__name__
            (folder / f"{cell}.status").write_text(f"{cell}: FAILED, {first}\n")
            failed = failed or not listed
            continue
        if args.exact_misses and f"build_{cell}" in misses:
            print(f"FAIL {cell}: it builds, so library:miss:build_{cell} must be dropped", file=sys.stderr)
            failed = True
        problems = unlisted(summary, misses, args.exact_misses)
        for problem in problems:
            print(f"FAIL {cell}: {problem}", file=sys.stderr)
        failed = failed or bool(problems)
        stages = ", ".join(f"{s['stage']} {s['status']}" for s in summary["stages"])
        print(f"{cell}: {summary['sites']} sites, {summary['area_um2']} um2, {stages}, "
              f"{len(summary['attempts'])} attempts, {summary['cpu_seconds']} s")
    if folder.is_dir():
        lines = [status.read_text() for status in sorted(folder.glob("*.status"))]
        (folder / "status.txt").write_text("".join(lines))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
