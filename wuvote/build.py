import argparse
import json
import sys
import tomllib
from pathlib import Path

from . import connect, netlist, template
from .draw import draw, write_gds
from .lef import write_lef
from .place import PlaceError, Placer, devices_of
from .route import Problem, Router

ROOT = Path(__file__).resolve().parent.parent
LOOP_LIMIT = 60


class BuildError(Exception):
    pass


def read_source(cell, root=ROOT):
    path = root / "cells" / f"{cell}.toml"
    try:
        source = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise BuildError(f"{cell}: no generator source at cells/{cell}.toml")
    except tomllib.TOMLDecodeError as error:
        raise BuildError(f"cells/{cell}.toml cannot be read: {error}")
    if source.get("cell") != cell:
        raise BuildError(f"cells/{cell}.toml names the cell {source.get('cell')!r}")
    return source


def check_sizes(cell, grid, pmos, nmos):
    for devices, (low, high) in ((nmos, grid.n_activ), (pmos, grid.p_activ)):
        for device in devices:
            if round(device.w * 1000) != high - low:
                raise BuildError(f"{cell}: {device.name} is {device.w:.3f} um wide, and its strip holds "
                                 f"exactly {(high - low) / 1000:.3f} um")
            if round(device.l * 1000) != grid.poly:
                raise BuildError(f"{cell}: {device.name} is {device.l:.3f} um long, the template draws {grid.poly / 1000:.3f} um")


def place_and_route(cell, grid, pmos, nmos, pins, log):
    placer = Placer(pmos, nmos, grid.half_pitch, grid.edge, grid.site)
    statuses = []
    for attempt in range(1, LOOP_LIMIT + 1):
        placement, status = placer.solve()
        statuses.append(status)
        if placement is None:
            raise BuildError(f"{cell}: CP-SAT ended {status} after {len(placer.cuts) // 2} cuts")
        slots = placement.slots()
        width = grid.sites(len(slots)) * grid.site
        problem = Problem(grid, slots, pins, width)
        router = Router(problem)
        route = router.solve()
        order = " ".join(gate or "|" for gate, _ in slots[1::2])
        log.append(f"attempt {attempt}: CP-SAT {status}, order {order}, {width / grid.site:.0f} sites, "
                   f"z3 {route.status} after {route.rounds} rounds")
        if route.status == "ROUTED":
            return placement, problem, router.tidy(route), statuses
        if route.status == "UNKNOWN":
            raise BuildError(f"{cell}: z3 reached its limit (rlimit {route.rlimit} a round, {route.rounds} rounds) "
                             f"on order {order} without an answer")
        placer.cut(placement)
    raise BuildError(f"{cell}: no routable order in {LOOP_LIMIT} rounds of the place and route loop")


def build(cell, out, root=ROOT):
    source = read_source(cell, root)
    cdl = root / source["schematic"]
    subckt = netlist.read_subckt(cdl, cell)
    grid = template.load()
    stages = source.get("stage", [])
    if len(stages) != 1:
        raise BuildError(f"{cell}: the generator places one stage, and the source gives {len(stages)}")
    pmos, nmos = devices_of(subckt, stages[0]["devices"])
    check_sizes(cell, grid, pmos, nmos)
    inputs, outputs = source["inputs"], source["outputs"]
    ports = set(subckt.ports)
    if ports != set(inputs) | set(outputs) | {"VDD", "VSS"}:
        raise BuildError(f"{cell}: the source's pins {sorted(inputs + outputs)} differ from the schematic's ports")

    log = []
    placement, problem, route, statuses = place_and_route(cell, grid, pmos, nmos, inputs + outputs, log)

    for folder in ("place", "route", "gds", "lef", "connect"):
        (out / folder).mkdir(parents=True, exist_ok=True)
    optimal = all(status == "OPTIMAL" for status in statuses)
    summary = {
        "cell": cell, "stage": stages[0]["name"], "cp_sat": statuses, "optimal": optimal,
        "order": [[column.gate, column.p.name, column.p_flip, column.n.name, column.n_flip] for column in placement.columns],
        "breaks": placement.breaks, "sites": problem.width // grid.site, "width_um": problem.width / 1000,
        "area_um2": round(problem.width * grid.height / 1e6, 4), "log": log,
    }
    (out / "place" / f"{cell}.json").write_text(json.dumps(summary, indent=1) + "\n")
    (out / "route" / f"{cell}.json").write_text(json.dumps({
        "cell": cell, "origin": problem.origin, "width": problem.width,
        "nodes": sorted([k, row, net] for (k, row), net in route.nodes.items()),
        "jumpers": route.jumpers, "pads": route.pads, "rounds": route.rounds}, indent=1) + "\n")
    verdict = "OPTIMAL" if optimal else "NOT OPTIMAL"
    (out / "place" / f"{cell}.status").write_text(
        f"{cell} {stages[0]['name']}: {verdict}, {len(statuses)} CP-SAT solves ({', '.join(statuses)}), "
        f"{summary['sites']} sites, {summary['area_um2']} um2\n")

    drawing = draw(problem, route, cell, sorted(ports))
    gds = out / "gds" / f"{cell}.gds"
    write_gds(drawing, gds, sorted(ports))
    write_lef(drawing, out / "lef" / f"{cell}.lef", subckt.ports, inputs, outputs, f"cells/{cell}.toml and cells/{cell}.cdl")

    report = connect.check(gds, cdl, cell)
    (out / "connect" / f"{cell}.txt").write_text("\n".join(report.lines) + "\n")
    if not report.ok:
        raise BuildError("\n".join(report.lines))
    return summary


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m wuvote.build")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--out", default=str(ROOT / "build"))
    args = parser.parse_args(argv)
    failed = False
    folder = Path(args.out) / "place"
    for cell in args.cells:
        try:
            summary = build(cell, Path(args.out))
        except (BuildError, PlaceError, netlist.NetlistError, template.TemplateError) as error:
            print(f"FAIL {cell}: {error}", file=sys.stderr)
            folder.mkdir(parents=True, exist_ok=True)
            first = str(error).splitlines()[0] if str(error) else type(error).__name__
            (folder / f"{cell}.status").write_text(f"{cell}: FAILED, {first}\n")
            failed = True
            continue
        print(f"{cell}: {summary['sites']} sites, {summary['area_um2']} um2, "
              f"{'optimal' if summary['optimal'] else 'not optimal'} after {len(summary['cp_sat'])} CP-SAT solves")
    if folder.is_dir():
        lines = [status.read_text() for status in sorted(folder.glob("*.status"))]
        (folder / "status.txt").write_text("".join(lines))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
