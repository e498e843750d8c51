import argparse
import json
import os
import re
import resource
import shutil
import statistics
import subprocess
import sys
from pathlib import Path

from ..text import read_text

ROOT = Path(__file__).resolve().parents[2]
PLATFORM = "ihp-sg13g2"
SITE = "CoreSite"
PERIOD_LIMIT = 1000
TRACKS = re.compile(r"make_tracks\s+(\S+)\s+-x_offset\s+([\d.]+)\s+-x_pitch\s+([\d.]+)"
                    r"\s+-y_offset\s+([\d.]+)\s+-y_pitch\s+([\d.]+)")
SETTING = re.compile(r"export\s+(\w+)\s*\??=\s*(\S+)")
STATISTIC = re.compile(r"^#(\w+)(?:\s+instances)?\s+=\s+(\d+)\s*$", re.M)
TIMED = re.compile(r"wuvote pin_access cpu_s (\d+(?:\.\d*)?(?:e-?\d+)?) wall_s (\d+(?:\.\d*)?(?:e-?\d+)?)")
POINTS = re.compile(r"wuvote access_points (\S+) (\d+)")


class PinAccessError(Exception):
    pass


def platform():
    root = os.environ.get("FLOW_HOME")
    if not root:
        raise PinAccessError("FLOW_HOME is not set, so the OpenROAD platform cannot be found")
    folder = Path(root, "platforms", PLATFORM)
    for name in ("lef/sg13g2_tech.lef", "lef/sg13g2_stdcell.lef", "make_tracks.tcl", "config.mk"):
        if not (folder / name).exists():
            raise PinAccessError(f"{name} of the {PLATFORM} platform is missing under {folder}")
    return folder


def micrometres(text, where):
    try:
        return float(text)
    except ValueError:
        raise PinAccessError(f"{where}: {text!r} is not a length") from None


def database_units(tech_lef):
    match = re.search(r"DATABASE\s+MICRONS\s+(\d+)\s*;", read_text(tech_lef, "tech LEF", PinAccessError))
    if not match:
        raise PinAccessError(f"tech LEF {tech_lef} gives no DATABASE MICRONS")
    return int(match[1])


def directions(tech_lef):
    """Routing layer -> HORIZONTAL or VERTICAL, in the order of the tech LEF."""
    found, layer, routing = {}, None, False
    for line in read_text(tech_lef, "tech LEF", PinAccessError).splitlines():
        words = line.split()
        if words[:1] == ["LAYER"] and len(words) == 2:
            layer, routing = words[1], False
        elif words[:1] == ["TYPE"] and layer:
            routing = words[1:2] == ["ROUTING"]
        elif words[:1] == ["DIRECTION"] and layer and routing:
            found[layer] = words[1].rstrip(";")
        elif words[:1] == ["END"] and words[1:2] == [layer]:
            layer = None
    if not found:
        raise PinAccessError(f"tech LEF {tech_lef} has no routing layer with a DIRECTION")
    return found


def tracks(text, units, where="make_tracks.tcl"):
    """Layer -> (x_offset, x_pitch) of its vertical tracks in database units."""
    found = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        match = TRACKS.fullmatch(line.strip())
        if not match:
            raise PinAccessError(f"{where}:{number}: cannot read {line.strip()!r}")
        offset, pitch = (round(micrometres(match[index], f"{where}:{number}") * units) for index in (2, 3))
        if pitch <= 0:
            raise PinAccessError(f"{where}:{number}: {match[1]} has a pitch of zero")
        found[match[1]] = (offset, pitch)
    if not found:
        raise PinAccessError(f"{where} makes no tracks")
    return found


def routing_layers(config_text, where="config.mk"):
    settings = dict(SETTING.findall(config_text))
    missing = [name for name in ("MIN_ROUTING_LAYER", "MAX_ROUTING_LAYER") if name not in settings]
    if missing:
        raise PinAccessError(f"{where} sets no {missing[0]}")
    return settings["MIN_ROUTING_LAYER"], settings["MAX_ROUTING_LAYER"]


def vertical_tracks(layer_directions, grid, bottom, top):
    """(layer, offset, pitch) of every vertical layer from bottom to top that has tracks."""
    names = list(layer_directions)
    for name in (bottom, top):
        if name not in names:
            raise PinAccessError(f"routing layer {name} is not in the tech LEF")
    chosen = []
    for name in names[names.index(bottom):names.index(top) + 1]:
        if layer_directions[name] != "VERTICAL":
            continue
        if name not in grid:
            raise PinAccessError(f"vertical layer {name} has no tracks")
        chosen.append((name, *grid[name]))
    if not chosen:
        raise PinAccessError(f"no vertical layer lies between {bottom} and {top}")
    return chosen


def offsets(site_width, vertical):
    """Track offsets of a cell origin on each site, one entry per site until the pattern repeats."""
    def key(site):
        return tuple((site * site_width - offset) % pitch for _, offset, pitch in vertical)

    pattern = [key(0)]
    for site in range(1, PERIOD_LIMIT + 1):
        if key(site) == pattern[0]:
            return pattern
        pattern.append(key(site))
    raise PinAccessError(f"the track offsets do not repeat within {PERIOD_LIMIT} sites")


def placements(width_sites, period, copies=None):
    """Site index of each copy, copy k on a site whose offset class is k, one period of margin each side."""
    chosen, cursor = [], period
    for index in copies if copies is not None else range(period):
        site = cursor + (index - cursor) % period
        chosen.append(site)
        cursor = site + width_sites
    return chosen, cursor + period


def macro(lef_text, name, where):
    """(width, height) in um and the signal pins of one MACRO."""
    size, pins, inside, pin, use = None, [], False, None, None
    for line in lef_text.splitlines():
        words = line.split()
        if words[:1] == ["MACRO"]:
            inside = words[1:2] == [name]
        elif not inside:
            continue
        elif words[:1] == ["SIZE"]:
            match = re.fullmatch(r"SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", line.strip())
            if not match:
                raise PinAccessError(f"{where}: cannot read the SIZE of {name}: {line.strip()}")
            size = (float(match[1]), float(match[2]))
        elif words[:1] == ["PIN"]:
            pin, use = words[1], "SIGNAL"
        elif words[:1] == ["USE"] and pin:
            use = words[1].rstrip(";")
        elif words[:1] == ["END"] and pin and words[1:2] == [pin]:
            if use not in ("POWER", "GROUND"):
                pins.append(pin)
            pin = None
        elif words[:1] == ["END"] and words[1:2] == [name]:
            break
    if size is None:
        raise PinAccessError(f"{where} has no MACRO {name} with a SIZE")
    if not pins:
        raise PinAccessError(f"{where}: {name} has no signal pin")
    return size[0], size[1], pins


def site_size(lef_text, where):
    match = re.search(rf"SITE\s+{SITE}\b.*?SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", lef_text, re.S)
    if not match:
        raise PinAccessError(f"{where} defines no SITE {SITE} with a SIZE")
    return float(match[1]), float(match[2])


def block_def(cell, pins, sites, die_sites, site_width, row_height):
    lines = ["VERSION 5.8 ;",
             'DIVIDERCHAR "/" ;',
             'BUSBITCHARS "[]" ;',
             "DESIGN pinaccess ;",
             "UNITS DISTANCE MICRONS 1000 ;",
             f"DIEAREA ( 0 0 ) ( {die_sites * site_width} {row_height} ) ;",
             f"ROW core_row {SITE} 0 0 N DO {die_sites} BY 1 STEP {site_width} 0 ;",
             f"COMPONENTS {len(sites)} ;"]
    lines += [f"- copy{index} {cell} + PLACED ( {site * site_width} 0 ) N ;" for index, site in enumerate(sites)]
    lines += ["END COMPONENTS", f"NETS {len(sites) * len(pins)} ;"]

    # pin_access skips every pin without a net, so each signal pin gets a net of its own
    lines += [f"- copy{index}_{pin} ( copy{index} {pin} ) ;" for index in range(len(sites)) for pin in pins]
    lines += ["END NETS", "END DESIGN"]
    return "\n".join(lines) + "\n"


def script(lefs, make_tracks, bottom, top, pins):
    reads = "".join(f"read_lef {{{path}}}\n" for path in lefs)
    names = " ".join(pins)
    return f"""set_thread_count 1
{reads}read_def block.def
source {{{make_tracks}}}
set_routing_layers -signal {bottom}-{top}

set cpu [sta::user_run_time]
set wall [sta::elapsed_run_time]
pin_access
puts "wuvote pin_access cpu_s [expr {{[sta::user_run_time] - $cpu}}] wall_s [expr {{[sta::elapsed_run_time] - $wall}}]"

foreach pin {{{names}}} {{ set count($pin) 0 }}
foreach point [[ord::get_db_block] getAccessPoints] {{
  set mpin [$point getMPin]
  if {{$mpin ne "NULL"}} {{ incr count([[$mpin getMTerm] getName]) }}
}}
foreach pin {{{names}}} {{ puts "wuvote access_points $pin $count($pin)" }}
"""


def parse_log(text, copies, pins, where="log"):
    """Step times, access points per pin and the pin access statistics of one run."""
    if "\0" in text:
        raise PinAccessError(f"{where} is garbled")
    errors = [line for line in text.splitlines() if line.startswith("[ERROR") or line.startswith("Error")]
    if errors:
        raise PinAccessError(f"{where}: {errors[0]}")
    if "Complete pin access." not in text:
        raise PinAccessError(f"{where}: pin access did not complete")

    statistics_found = {}
    for name, value in STATISTIC.findall(text):
        if name in statistics_found:
            raise PinAccessError(f"{where} reports #{name} twice")
        statistics_found[name] = int(value)
    for name in ("scanned", "unique", "stdCellPinCnt", "stdCellPinNoAp", "stdCellValidViaAp"):
        if name not in statistics_found:
            raise PinAccessError(f"{where} reports no #{name}")
    if statistics_found["scanned"] != copies or statistics_found["unique"] != copies:
        raise PinAccessError(f"{where}: {statistics_found['unique']} unique of {statistics_found['scanned']}"
                             f" instances where {copies} copies sit at {copies} offsets")
    if statistics_found["stdCellPinCnt"] != copies * len(pins):
        raise PinAccessError(f"{where}: {statistics_found['stdCellPinCnt']} pins scanned where"
                             f" {copies} copies have {len(pins)} signal pins each")

    timed = [line for line in text.splitlines() if line.startswith("wuvote pin_access")]
    if len(timed) != 1 or not TIMED.fullmatch(timed[0].strip()):
        raise PinAccessError(f"{where} holds {len(timed)} readable pin_access times where one is written")
    match = TIMED.fullmatch(timed[0].strip())

    points = {}
    for line in text.splitlines():
        if line.startswith("wuvote access_points"):
            found = POINTS.fullmatch(line.strip())
            if not found or found[1] in points:
                raise PinAccessError(f"{where}: cannot read {line.strip()!r}")
            points[found[1]] = int(found[2])
    if sorted(points) != sorted(pins):
        raise PinAccessError(f"{where} counts access points of {sorted(points)} where the pins are {sorted(pins)}")
    if sum(points.values()) != statistics_found["stdCellValidViaAp"] + statistics_found.get("stdCellValidPlanarAp", 0):
        raise PinAccessError(f"{where}: the access points per pin do not add up to the valid access points reported")
    return {"cpu_s": float(match[1]), "wall_s": float(match[2]), "points": points, "statistics": statistics_found}


def ratios(cell_times, kit_times):
    """Median, least and greatest of the per-pair ratios cell/kit."""
    if not cell_times or len(cell_times) != len(kit_times):
        raise PinAccessError(f"{len(cell_times)} cell runs against {len(kit_times)} kit runs")
    if any(time <= 0 for time in kit_times):
        raise PinAccessError("a kit run took no measurable time")
    values = [cell / kit for cell, kit in zip(cell_times, kit_times)]
    return {"median": statistics.median(values), "least": min(values), "greatest": max(values), "pairs": values}


class Block:
    def __init__(self, cell, lef, folder):
        self.cell, self.lef = cell, lef
        self.folder = folder
        units = database_units(folder / "lef" / "sg13g2_tech.lef")
        kit_lef = folder / "lef" / "sg13g2_stdcell.lef"
        kit_text = read_text(kit_lef, "kit LEF", PinAccessError)
        width, height = site_size(kit_text, str(kit_lef))
        self.site_width, self.row_height = round(width * units), round(height * units)
        if units != 1000:
            raise PinAccessError(f"the tech LEF has {units} database units per micron where the DEF writes 1000")
        lef_text = kit_text if lef is None else read_text(lef, "cell LEF", PinAccessError)
        cell_width, cell_height, self.pins = macro(lef_text, cell, str(lef or kit_lef))
        if round(cell_height * units) != self.row_height:
            raise PinAccessError(f"{cell} is {cell_height} um high where a row is {height} um")
        self.width_sites, remainder = divmod(round(cell_width * units), self.site_width)
        if remainder:
            raise PinAccessError(f"{cell} is {cell_width} um wide, not a whole number of sites")

        grid = tracks(read_text(folder / "make_tracks.tcl", "track script", PinAccessError), units)
        self.bottom, self.top = routing_layers(read_text(folder / "config.mk", "platform settings", PinAccessError))
        self.vertical = vertical_tracks(directions(folder / "lef" / "sg13g2_tech.lef"), grid, self.bottom, self.top)
        self.offsets = offsets(self.site_width, self.vertical)
        self.lefs = [folder / "lef" / "sg13g2_tech.lef", kit_lef] + ([Path(lef).resolve()] if lef else [])

    def write(self, run_folder, copies=None):
        sites, die_sites = placements(self.width_sites, len(self.offsets), copies)
        run_folder.mkdir(parents=True, exist_ok=True)
        (run_folder / "block.def").write_text(
            block_def(self.cell, self.pins, sites, die_sites, self.site_width, self.row_height))
        (run_folder / "pin_access.tcl").write_text(
            script(self.lefs, self.folder / "make_tracks.tcl", self.bottom, self.top, self.pins))
        return len(sites)

    def run(self, run_folder, copies=None):
        count = self.write(run_folder, copies)
        openroad = shutil.which("openroad")
        if not openroad:
            raise PinAccessError("openroad is not on the PATH")
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        with open(run_folder / "openroad.log", "w") as log:
            finished = subprocess.run([openroad, "-no_init", "-no_splash", "-exit", "pin_access.tcl"],
                                      cwd=run_folder, stdout=log, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        where = run_folder / "openroad.log"
        if finished.returncode:
            raise PinAccessError(f"openroad stopped with code {finished.returncode}, see {where}")
        result = parse_log(read_text(where, "OpenROAD log", PinAccessError), count, self.pins, str(where))
        result["process_cpu_s"] = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
        return result


def per_offset(block, out):
    """Access points of each pin with one copy at each offset."""
    table = []
    for index in range(len(block.offsets)):
        table.append(block.run(out / f"offset{index}", [index])["points"])
    return table


def study(cell, kit_cell, out, lef=None, pairs=7):
    if pairs < 1:
        raise PinAccessError("at least one pair of runs is needed")
    folder = platform()
    ours = Block(cell, lef or ROOT / "lef" / f"{cell}.lef", folder)
    kit = Block(kit_cell, None, folder)
    if len(ours.pins) != len(kit.pins):
        raise PinAccessError(f"{cell} has {len(ours.pins)} signal pins and {kit_cell} has {len(kit.pins)}")

    report = {"lef": str(ours.lef), "platform": str(folder), "pairs": pairs,
              "vertical_tracks": [list(entry) for entry in ours.vertical],
              "offsets": [list(entry) for entry in ours.offsets]}
    for block, name in ((ours, "cell"), (kit, "kit")):
        report[name] = {"name": block.cell, "pins": sorted(block.pins), "per_offset": per_offset(block, out / name)}

    runs = {"cell": [], "kit": []}
    for index in range(pairs):
        for block, name in ((ours, "cell"), (kit, "kit")):
            runs[name].append(block.run(out / name / f"pair{index}"))

    for name in ("cell", "kit"):
        totals = {pin: sum(row[pin] for row in report[name]["per_offset"]) for pin in report[name]["pins"]}
        for run in runs[name]:
            if run["points"] != totals:
                raise PinAccessError(f"the {report[name]['name']} block found {run['points']} access points,"
                                     f" one copy at a time {totals}")
        report[name]["runs"] = runs[name]
    report["ratio"] = {measure: ratios([run[measure] for run in runs["cell"]], [run[measure] for run in runs["kit"]])
                       for measure in ("cpu_s", "wall_s", "process_cpu_s")}
    return report


def markdown(report, command):
    offsets = ", ".join("/".join(f"{value / 1000:.2f}" for value in entry) for entry in report["offsets"])
    layers = " and ".join(f"{name} ({pitch / 1000:.2f} um pitch from {offset / 1000:.2f})"
                          for name, offset, pitch in report["vertical_tracks"])
    cell, kit = report["cell"]["name"], report["kit"]["name"]
    lines = [f"# Pin access of {cell} against {kit}",
             "",
             f"Generated by `{command}` from {report['lef']} and the platform at {report['platform']}.",
             f"Vertical tracks are {layers}. Copy k sits at origin offset k in this list (um): {offsets}.",
             "",
             "| ratio of cell to kit | median | least | greatest |",
             "|---|---|---|---|"]
    for measure, label in (("cpu_s", "pin_access CPU"), ("wall_s", "pin_access elapsed"),
                           ("process_cpu_s", "openroad process CPU")):
        ratio = report["ratio"][measure]
        lines.append(f"| {label} | {ratio['median']:.2f} | {ratio['least']:.2f} | {ratio['greatest']:.2f} |")

    lines += ["", f"| pair | {cell} CPU (s) | {kit} CPU (s) | ratio |", "|---|---|---|---|"]
    for index, (ours, theirs) in enumerate(zip(report["cell"]["runs"], report["kit"]["runs"])):
        lines.append(f"| {index} | {ours['cpu_s']:.2f} | {theirs['cpu_s']:.2f} | {ours['cpu_s'] / theirs['cpu_s']:.2f} |")

    for name in ("cell", "kit"):
        pins = report[name]["pins"]
        lines += ["", f"| {report[name]['name']} offset | " + " | ".join(pins) + " |", "|---" * (len(pins) + 1) + "|"]
        for index, row in enumerate(report[name]["per_offset"]):
            lines.append(f"| {index} | " + " | ".join(str(row[pin]) for pin in pins) + " |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m wuvote.studies.pinaccess")
    parser.add_argument("cell")
    parser.add_argument("kit_cell")
    parser.add_argument("--lef", help="the cell LEF, lef/CELL.lef when not given")
    parser.add_argument("--out", help="run folder, build/pinaccess/CELL-KITCELL when not given")
    parser.add_argument("--pairs", type=int, default=7)
    args = parser.parse_args(argv)
    out = Path(args.out or ROOT / "build" / "pinaccess" / f"{args.cell}-{args.kit_cell}")
    try:
        report = study(args.cell, args.kit_cell, out, args.lef, args.pairs)
    except (PinAccessError, OSError) as error:
        print(f"pinaccess: {error}", file=sys.stderr)
        return 1
    command = " ".join(["python -m wuvote.studies.pinaccess", *(argv if argv is not None else sys.argv[1:])])
    text = markdown(report, command)
    (out / "report.json").write_text(json.dumps(report, indent=1) + "\n")
    (out / "report.md").write_text(text)
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
