import argparse
import json
import sys
from pathlib import Path

from ..text import read_text

ROOT = Path(__file__).resolve().parents[2]


class ReportError(Exception):
    pass


def read_json(path, what):
    text = read_text(path, what, ReportError)
    try:
        return json.loads(text)
    except json.JSONDecodeError as error:
        raise ReportError(f"{what} {path} is not JSON: {error}")


def drawn_checks(report, cell):
    """The drc and lvs verdicts of one cell in a signoff report."""
    found = {}
    for check in ("drc", "lvs"):
        if check not in report.get("checks", {}):
            raise ReportError(f"the signoff report has no {check} check")
        items = [item for item in report["checks"][check].get("items", []) if item.get("name") == cell]
        if len(items) != 1:
            raise ReportError(f"the signoff report's {check} check has {len(items)} items for {cell}")
        found[check] = items[0]["status"]
    return found


def failed_row(record):
    attempts = record["attempts"]
    sites = sorted({attempt["sites"] for attempt in attempts})
    cores = sorted({stage for attempt in attempts for stage in attempt.get("z3_core", [])})
    work = sum(attempt["z3_work"] for attempt in attempts)
    verdicts = sorted({attempt["z3"] for attempt in attempts})
    statuses = {status for attempt in attempts for solves in attempt.get("cp_sat", []) for status in solves}
    placed = "every stage OPTIMAL" if statuses == {"OPTIMAL"} else f"CP-SAT {', '.join(sorted(statuses)) or 'not run'}"
    widths = f"{sites[0]}" if len(sites) == 1 else f"{sites[0]} to {sites[-1]}"
    return (f"| {record['cell']} | {record['devices']} | {record['fingers']} | {widths}, none routed "
            f"| {placed}; unsat core: {', '.join(cores) or 'empty'} | {len(attempts)} | {', '.join(verdicts)}, {work:,} | "
            f"{record['cpu_seconds']:.1f} | | | not drawn | not drawn |")


def row(record, checks):
    stages = "; ".join(f"{stage['stage']} {stage['status']} ({len(stage['cp_sat'])} solves)"
                       for stage in record["stages"])
    z3 = record["z3"]
    landings = ", ".join(f"{pin} {len(columns)}" for pin, columns in sorted(record.get("landings", {}).items()))
    return (f"| {record['cell']} | {record['devices']} | {record['fingers']} | {record['sites']} | {stages} | "
            f"{len(record['attempts'])} | {z3['rounds']}, {z3['stopped']}, {z3['work']:,} | "
            f"{record['cpu_seconds']:.1f} | {landings} | {record['trunk_nm'] / 1000:.3f} | "
            f"{checks['drc']} | {checks['lvs']} |")


def table(groups):
    lines = ["| cell | devices | fingers | sites | stages (CP-SAT) | attempts | z3 rounds after the first answer, "
             "end, rlimit count | CPU s | landings per pin | trunks, um | drc | lvs |",
             "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for place, report_path, cells in groups:
        report = read_json(report_path, "signoff report")
        for cell in cells:
            path = place / f"{cell}.json"
            record = read_json(path, "placement record")
            try:
                if record.get("status") == "FAILED":
                    lines.append(failed_row(record))
                    continue
                lines.append(row(record, drawn_checks(report, cell)))
            except (KeyError, TypeError, IndexError) as error:
                raise ReportError(f"placement record {path} lacks a field or has a garbled one: {error!r}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m wuvote.studies.generator_report")
    parser.add_argument("--cells", nargs="+", required=True)
    parser.add_argument("--probes", nargs="+", required=True)
    parser.add_argument("--build", default=str(ROOT / "build"), help="build folder of make cells probes and its signoff reports")
    parser.add_argument("--out", default=str(ROOT / "build" / "doc" / "generator_table.md"))
    args = parser.parse_args(argv)
    build = Path(args.build)
    try:
        text = table([(build / "place", build / "signoff" / "wuvote" / "report.json", args.cells),
                      (build / "probes" / "place", build / "signoff" / "probes" / "report.json", args.probes)])
    except ReportError as error:
        print(f"FAIL: {error}", file=sys.stderr)
        return 1
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    Path(args.out).write_text(text)
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
