import argparse
import functools
import importlib.util
import json
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from ..characteriser.decks import ROOT, CharacteriseError, Tokens, kit_folder, read_corners, subckt_ports
from .comparison import ComparisonError, composition_netlist, composition_of, set_aside

BENCHES = ROOT / "benches"
# the order in which the bench decks instantiate the filter
PORTS = ["Y", "A", "VDD", "VSS"]
GENERATOR = "wuvote/studies/filterwidth.py"


class FilterError(Exception):
    pass


@dataclass
class Run:
    name: str           # the subcircuit bisected
    cell: str           # the filter it stands for
    corner: str
    netlist: str        # "extracted" or "kit composition"
    deck: str
    text: str
    folder: Path
    out: Path


@functools.cache
def bench_module(path=BENCHES / "filtbench.py"):
    """benches/filtbench.py, loaded from its file as signoff runs it."""
    if not path.exists():
        raise FilterError(f"no filter bench at {path}")
    # filtbench imports npreduce from its own folder
    if str(path.parent) not in sys.path:
        sys.path.insert(0, str(path.parent))
    spec = importlib.util.spec_from_file_location("filtbench", path)
    module = importlib.util.module_from_spec(spec)
    try:
        spec.loader.exec_module(module)
    except (ImportError, SyntaxError) as error:
        raise FilterError(f"cannot load {path}: {error}") from None
    return module


def header_text(corner):
    """Models, temperature and supply of one corner, as signoff writes them for a bench command."""
    models = kit_folder("libs.tech", "ngspice", "models")
    return "\n".join([f"* {corner.name}, written by {GENERATOR}",
                      f".lib '{models / 'cornerMOSlv.lib'}' mos_{corner.process}",
                      f".temp {corner.temp:g}",
                      f".param vdd={corner.vdd:g}"]) + "\n"


def read_source(cell, root):
    path = root / "cells" / f"{cell}.toml"
    try:
        source = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise FilterError(f"no cells/{cell}.toml") from None
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise FilterError(f"cannot read cells/{cell}.toml: {error}") from None
    if "bench" not in source:
        raise FilterError(f"cells/{cell}.toml names no bench, so {cell} is not a filter")
    return source


def checked_ports(path, name):
    ports = subckt_ports(path, name)
    if ports != PORTS:
        raise FilterError(f"{path}: {name} has the ports {' '.join(ports)}, and the bench decks wire "
                          f"{' '.join(PORTS)}")
    return path


def deck_subckts(bench, deck):
    try:
        text = (bench.BENCHES / deck).read_text()
    except OSError as error:
        raise FilterError(f"cannot read benches/{deck}: {error}") from None
    return {line.split()[-1] for line in text.splitlines() if line.split()[:1] in (["xhigh"], ["xlow"])}


def plan(cells, corners, build, bench, root):
    """Every run of the study: each filter's own extracted netlist and its compositions, at every corner."""
    filters = []
    for cell in cells:
        source = read_source(cell, root)
        if source["bench"] not in bench.DECKS:
            raise FilterError(f"cells/{cell}.toml names the bench {source['bench']}, "
                              f"which benches/filtbench.py does not know")
        deck = bench.DECKS[source["bench"]][0]
        subckts = deck_subckts(bench, deck)
        if subckts != {cell}:
            raise FilterError(f"benches/{deck} instantiates {' and '.join(sorted(subckts)) or 'no filter'}, not {cell}")
        extracted = build / "extracted" / f"{cell}.spice"
        if not extracted.exists():
            raise FilterError(f"{cell} is not extracted: no {extracted} (make extract-{cell})")
        netlists = [(cell, "extracted", checked_ports(extracted, cell), None)]
        name = composition_of(cell, source)
        for composition in [name] + set_aside(name):
            target = composition_netlist(composition, build, build / "filters" / "netlists")
            netlists.append((target.name, "kit composition", checked_ports(target.netlist, target.name), target.name))
        filters.append((cell, deck, netlists))

    runs = []
    for corner in corners:
        header = build / "filters" / "runs" / corner.name / "header.spice"
        header.parent.mkdir(parents=True, exist_ok=True)
        header.write_text(header_text(corner))
        for cell, deck, netlists in filters:
            for name, kind, netlist, rename in netlists:
                text = bench.compose(deck, [header, netlist], rename)
                runs.append(Run(name, cell, corner.name, kind, deck, text,
                                build / "filters" / "runs" / corner.name / name,
                                build / "filters" / corner.name / f"{name}.json"))
    return runs


def measure(run, bench):
    try:
        found = bench.widths(bench.simulate(run.text, run.folder))
    except (bench.BenchError, bench.ReduceError) as error:
        raise FilterError(f"{run.name} at {run.corner}: {error} (see {run.folder})") from None
    return {"name": run.name, "cell": run.cell, "corner": run.corner, "netlist": run.netlist, "deck": run.deck,
            "high_ps": found["high"], "low_ps": found["low"], "run": str(run.folder), "generator": GENERATOR}


def run_all(runs, bench, jobs=0):
    """Each run on one ngspice thread, sharing make's jobserver as the characteriser does, or jobs at once."""
    tokens = Tokens(jobs)

    def one(run):
        token = tokens.take()
        try:
            return measure(run, bench)
        finally:
            tokens.give(token)

    try:
        with ThreadPoolExecutor(max_workers=tokens.workers) as pool:
            futures = [pool.submit(one, run) for run in runs]
            return [future.result() for future in futures]
    finally:
        tokens.close()


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m wuvote.studies.filterwidth")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--build", default=str(ROOT / "build"))
    parser.add_argument("--jobs", type=int, default=0)
    args = parser.parse_args(argv)
    build = Path(args.build)
    try:
        bench = bench_module()
        runs = plan(args.cells, read_corners(), build, bench, ROOT)
        # a width left from an earlier run must not stand in for one that fails now
        for run in runs:
            run.out.unlink(missing_ok=True)
        results = run_all(runs, bench, args.jobs)
    except (FilterError, ComparisonError, CharacteriseError, OSError) as error:
        print(f"filterwidth: {error}", file=sys.stderr)
        return 1
    for run, result in zip(runs, results):
        run.out.parent.mkdir(parents=True, exist_ok=True)
        run.out.write_text(json.dumps(result, indent=1) + "\n")
        print(f"{run.corner} {run.name} ({run.netlist}): high {result['high_ps']:.1f} ps, "
              f"low {result['low_ps']:.1f} ps")
    return 0


if __name__ == "__main__":
    sys.exit(main())
