import argparse
import json
import re
import sys
import tomllib
from pathlib import Path

from ..text import read_text

ROOT = Path(__file__).resolve().parents[2]
BUILT = re.compile(r"^(\S+): \d+ sites, .*, (\d+(?:\.\d+)?) s$")


class BudgetError(Exception):
    pass


def fault_names(config):
    try:
        entries = tomllib.loads(read_text(config, "configuration", BudgetError)).get("fault", [])
    except tomllib.TOMLDecodeError as error:
        raise BudgetError(f"configuration {config} cannot be read: {error}")
    names = [entry.get("name") for entry in entries]
    if not names or None in names:
        raise BudgetError(f"configuration {config} has no named [[fault]] entries")
    return names


def fault_builds(folder, names):
    """Wall seconds of the faults check, and each entry's generator CPU seconds and build wall time."""
    folder = Path(folder)
    try:
        report = json.loads(read_text(folder / "report.json", "signoff report", BudgetError))
    except json.JSONDecodeError as error:
        raise BudgetError(f"signoff report {folder / 'report.json'} is garbled: {error}")
    check = report.get("checks", {}).get("faults")
    if not isinstance(check, dict) or not isinstance(check.get("seconds"), (int, float)):
        raise BudgetError(f"signoff report {folder / 'report.json'} has no timed faults check")
    builds = []
    for name in names:
        log = folder / "faults" / name / "build.log"
        lines = [line for line in read_text(log, "fault build log", BudgetError).splitlines() if line.strip()]
        found = [BUILT.match(line) for line in lines]
        found = [match for match in found if match]
        if len(found) != 1:
            raise BudgetError(f"fault build log {log} holds {len(found)} build lines where one cell is rebuilt")
        patch = folder / "faults" / name / "patch.log"
        if not patch.exists():
            raise BudgetError(f"fault {name} has no patch log, so its build cannot be timed")
        started = patch.stat().st_mtime
        builds.append({"fault": name, "cell": found[0][1], "cpu_s": float(found[0][2]),
                       "wall_s": max(0.0, log.stat().st_mtime - started)})
    return float(check["seconds"]), builds


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m wuvote.studies.budget")
    parser.add_argument("what", choices=["faults"])
    parser.add_argument("folder", help="the folder of a signoff run, such as build/signoff/wuvote")
    parser.add_argument("--config", default=str(ROOT / "signoff" / "wuvote.toml"))
    args = parser.parse_args(argv)
    try:
        seconds, builds = fault_builds(args.folder, fault_names(args.config))
    except (BudgetError, OSError) as error:
        print(f"budget: {error}", file=sys.stderr)
        return 1
    for build in builds:
        print(f"   fault {build['fault']}: rebuilt {build['cell']} in {build['wall_s']:.0f} s, "
              f"{build['cpu_s']:.1f} CPU-s in the generator")
    wall = sum(build["wall_s"] for build in builds)
    cpu = sum(build["cpu_s"] for build in builds)
    print(f"== stage {'fault builds':<12} {wall:4.0f} s  {cpu / 60:5.1f} core-min   "
          f"(builds summed, inside signoff; its faults check took {seconds:.0f} s)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
