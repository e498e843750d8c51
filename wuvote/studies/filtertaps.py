import argparse
import csv
import io
import math
import platform
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from ..characteriser import decks
from .filterwidth import FilterError, bench_module, header_text

ROOT = Path(__file__).resolve().parents[2]
CELLS = ("wv_filtw1_1", "wv_filtw2_1")
TAP_STAGES = ("tap1", "tap2")
SENSES = ("high", "low")
# the generator centres each gate on the 5 nm grid, so a channel length is a multiple of 10 nm
LENGTH_STEP_NM = 10
MODELS = {"sg13_lv_nmos": "n", "sg13_lv_pmos": "p"}
CHARGES = ("rise_charge", "fall_charge")
# loads on Y, the ends of those of the filter bench: the least width comes with the least load and the
# greatest with the greatest
LOADS_FF = (1, 100)

# swept tap lengths and the narrower widths (N, P) tried at the schematic's length, all in nm
SWEEPS = {
    "wv_filtw1_1": {"lengths": range(280, 350, LENGTH_STEP_NM), "narrow": [(320, 470)]},
    "wv_filtw2_1": {"lengths": range(600, 730, LENGTH_STEP_NM), "narrow": [(320, 470)]},
}


class FilterTapsError(Exception):
    pass


# sizes in nm
@dataclass(frozen=True)
class Point:
    length: int
    n_width: int
    p_width: int

    def label(self):
        return f"l{self.length}_n{self.n_width}_p{self.p_width}"


@dataclass(frozen=True)
class Condition:
    corner: decks.Corner
    load_ff: int

    @property
    def name(self):
        return f"{self.corner.name}_{self.load_ff}fF"

    @property
    def label(self):
        return label(self.corner.name, self.load_ff)

    @property
    def text(self):
        return f"{short(self.corner.name)} {self.load_ff} fF"


def label(corner_name, load_ff):
    return f"{short(corner_name)}_{load_ff}ff"


def conditions(corners, loads=LOADS_FF):
    return [Condition(corner, load) for corner in corners for load in loads]


@dataclass
class Result:
    point: Point
    widths: dict                            # condition name -> {sense: ps}, schematic
    predicted: dict | None = None           # condition name -> {sense: ps}, scaled to the extracted cell
    input_ff: float | None = None
    schematic: bool = False
    chosen: bool = False


@dataclass
class Filter:
    cell: str
    bench: str
    text: str                               # the CDL
    devices: list                           # tap device names
    schematic: Point
    window: tuple                           # (least, greatest) rejected width in ps
    results: list = field(default_factory=list)
    ratios: dict = field(default_factory=dict)     # condition name -> {sense: extracted over schematic width}


def filtbench():
    """benches/filtbench.py, as the filter width study loads it."""
    try:
        return bench_module()
    except FilterError as error:
        raise FilterTapsError(str(error)) from None


def window(bench, path=decks.LIMITS):
    try:
        config = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise FilterTapsError(f"cannot read the window from {path}: {error}") from None
    figure = f"{bench}.width_ps"
    rows = [row for row in config.get("spec", []) if row.get("figure") == figure]
    least = [row["min"] for row in rows if "min" in row]
    greatest = [row["max"] for row in rows if "max" in row]
    if len(least) != 1 or len(greatest) != 1:
        raise FilterTapsError(f"{path} gives {len(least)} min and {len(greatest)} max rows for {figure}, "
                              "expected one of each")
    if not 0 < least[0] < greatest[0]:
        raise FilterTapsError(f"{path}: the window of {figure} runs from {least[0]} to {greatest[0]} ps")
    return float(least[0]), float(greatest[0])


def tap_devices(source, cell):
    stages = {stage.get("name"): stage.get("devices") for stage in source.get("stage", [])}
    for name in TAP_STAGES:
        if not stages.get(name):
            raise FilterTapsError(f"cells/{cell}.toml has no stage {name} with devices")
    return [device for name in TAP_STAGES for device in stages[name]]


def size_nm(text, where):
    match = re.fullmatch(r"(\d+\.?\d*|\.\d+)u", text, re.I)
    if not match:
        raise FilterTapsError(f"{where}: {text!r} is not a size in um")
    value = float(match[1]) * 1000
    if not math.isclose(value, round(value), abs_tol=1e-6):
        raise FilterTapsError(f"{where}: {text} is off the 1 nm grid")
    return round(value)


def device_lines(text, cell):
    """(line index, words) of every device inside .SUBCKT cell."""
    found, inside, seen = [], False, False
    for index, line in enumerate(text.splitlines()):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        first = words[0].lower()
        if first == ".subckt":
            inside = words[1:2] == [cell]
            seen = seen or inside
        elif first == ".ends":
            inside = False
        elif inside and first.startswith("+"):
            raise FilterTapsError(f"{cell}: line {index + 1} continues a card, which is not read")
        elif inside:
            found.append((index, words))
    if not seen:
        raise FilterTapsError(f"the schematic holds no .SUBCKT {cell}")
    return found


def mos(words, cell, index):
    """(model, kind, parameters) of a MOS line of the kit."""
    name, plain = words[0], [word for word in words[1:] if "=" not in word]
    model = plain[-1].lower() if plain else ""
    if name[0].upper() != "M" or model not in MODELS or len(plain) != 5:
        raise FilterTapsError(f"{cell}: line {index + 1} ({name}) is not a MOS device of "
                              f"{' or '.join(MODELS)}")
    values = dict(word.split("=", 1) for word in words[1:] if "=" in word)
    return model, MODELS[model], values


def schematic_point(text, cell, devices):
    """The length and widths that every tap device of the CDL shares."""
    sizes = {"l": set(), "n": set(), "p": set()}
    seen = set()
    for index, words in device_lines(text, cell):
        if words[0] not in devices:
            continue
        _, kind, values = mos(words, cell, index)
        where = f"{cell} {words[0]}"
        for key in ("w", "l"):
            if key not in values:
                raise FilterTapsError(f"{where} gives no {key}")
        sizes["l"].add(size_nm(values["l"], where))
        sizes[kind].add(size_nm(values["w"], where))
        seen.add(words[0])
    if missing := [device for device in devices if device not in seen]:
        raise FilterTapsError(f"{cell}: tap device {missing[0]} is not in the schematic")
    for key, what in (("l", "length"), ("n", "N width"), ("p", "P width")):
        if len(sizes[key]) != 1:
            listed = ", ".join(str(value) for value in sorted(sizes[key]))
            raise FilterTapsError(f"{cell}: the tap devices are not of one {what} ({listed} nm)")
    return Point(sizes["l"].pop(), sizes["n"].pop(), sizes["p"].pop())


def resized(text, cell, devices, point):
    """The CDL with its tap devices at point, every device written as a subcircuit call."""
    lines = text.splitlines()
    changed = set()
    for index, words in device_lines(text, cell):
        _, kind, _ = mos(words, cell, index)
        # the kit's MOS models are subcircuits in its ngspice library, so an M card must become an X card
        words = ["X" + words[0]] + words[1:]
        if words[0][1:] in devices:
            sizes = {"l": point.length, "w": point.n_width if kind == "n" else point.p_width}
            for number, word in enumerate(words):
                key = word.split("=", 1)[0].lower()
                if "=" in word and key in sizes:
                    words[number] = f"{key}={sizes.pop(key) / 1000:g}u"
            if sizes:
                raise FilterTapsError(f"{cell} {words[0][1:]} gives no {', '.join(sorted(sizes))}")
            changed.add(words[0][1:])
        lines[index] = " ".join(words)
    if missing := [device for device in devices if device not in changed]:
        raise FilterTapsError(f"{cell}: tap device {missing[0]} is not in the schematic")
    return "\n".join(lines) + "\n"


def points(cell, schematic):
    sweep = SWEEPS[cell]
    found = [Point(length, schematic.n_width, schematic.p_width) for length in sweep["lengths"]]
    found += [Point(schematic.length, *widths) for widths in sweep["narrow"]]
    if schematic not in found:
        found.append(schematic)
    for point in found:
        if point.length % LENGTH_STEP_NM:
            raise FilterTapsError(f"{cell}: a swept length of {point.length} nm is not a multiple of "
                                  f"{LENGTH_STEP_NM} nm")
    return sorted(set(found), key=lambda point: (-point.n_width, -point.p_width, point.length))


def charge_deck(point, header_path):
    length = f"l={point.length / 1000:g}u"
    return "\n".join([
        "tapcharge: charge drawn by the input of one filter tap",
        f".include '{Path(header_path).resolve()}'",
        "vsupply vdd 0 {vdd}",
        "vin in 0 pwl(0 0 100p 0 130p {vdd} 1100p {vdd} 1130p 0)",
        f"xn1 mid in 0 0 sg13_lv_nmos w={point.n_width / 1000:g}u {length}",
        f"xp1 mid in vdd vdd sg13_lv_pmos w={point.p_width / 1000:g}u {length}",
        f"xn2 out mid 0 0 sg13_lv_nmos w={point.n_width / 1000:g}u {length}",
        f"xp2 out mid vdd vdd sg13_lv_pmos w={point.p_width / 1000:g}u {length}",
        ".control",
        "tran 1p 2100p",
        "meas tran rise_charge integ i(vin) from=50p to=1050p",
        "meas tran fall_charge integ i(vin) from=1050p to=2050p",
        ".endc",
        ".end"]) + "\n"


def read_output(folder):
    path = Path(folder) / "ngspice.out"
    try:
        text = path.read_text()
    except OSError as error:
        raise FilterTapsError(f"no sweep output at {path}: {error.strerror}") from None
    if not text.strip():
        raise FilterTapsError(f"the sweep output {path} is empty")
    return text


def widths_of(folder):
    """The longest rejected pulse of each sense, in ps, from a bench run in folder."""
    bench = filtbench()
    try:
        return bench.widths(read_output(folder))
    except bench.ReduceError as error:
        raise FilterTapsError(f"{folder}: {error}") from None


def input_ff(folder, vdd):
    """The tap's input capacitance, the mean charge of a rise and a fall over the supply."""
    found = {}
    for line in read_output(folder).splitlines():
        match = re.match(r"^\s*(\w+)\s*=\s*(\S+)", line)
        if match and match[1] in CHARGES:
            if match[1] in found:
                raise FilterTapsError(f"{folder}: {match[1]} is printed twice")
            try:
                found[match[1]] = float(match[2])
            except ValueError:
                raise FilterTapsError(f"{folder}: {match[1]} is {match[2]!r}, not a number") from None
    for name in CHARGES:
        if name not in found or not math.isfinite(found[name]):
            raise FilterTapsError(f"{folder}: no {name} was measured")
    return sum(abs(value) for value in found.values()) / len(found) / vdd * 1e15


def margins(widths, limits):
    """(least width over the minimum, maximum over the greatest width), over every condition and sense."""
    values = [found[sense] for found in widths.values() for sense in SENSES]
    return min(values) / limits[0], limits[1] / max(values)


def choose(results, limits):
    """The point holding the window with the largest smaller margin; a tie goes to the larger other margin,
    then to the shorter length and the wider devices."""
    def key(result):
        lower, upper = margins(result.predicted, limits)
        return (min(lower, upper), max(lower, upper), -result.point.length,
                result.point.n_width, result.point.p_width)

    for result in results:
        if result.point.length % LENGTH_STEP_NM:
            raise FilterTapsError(f"a length of {result.point.length} nm is not a multiple of {LENGTH_STEP_NM} nm")
        if result.predicted is None:
            raise FilterTapsError(f"the point {result.point.label()} has no widths scaled to the extracted cell")
    holding = [result for result in results if min(margins(result.predicted, limits)) >= 1]
    if not holding:
        raise FilterTapsError(f"no swept point keeps the rejected width within {limits[0]:g} to {limits[1]:g} ps")
    return max(holding, key=key)


def drawn_netlist(build, cell):
    """The drawn cell's netlist as make extract leaves it."""
    path = Path(build) / "extracted" / f"{cell}.spice"
    if not path.is_file():
        raise FilterTapsError(f"no extracted netlist of {cell} at {path}; run make cells extract first")
    return path


def predict(item, drawn):
    """Each point's schematic widths times the drawn cell's extracted over schematic width, per condition and
    sense. The layout shares diffusions and adds wiring, which moves the width by a few percent."""
    own = [result for result in item.results if result.schematic]
    if len(own) != 1:
        raise FilterTapsError(f"{item.cell}: {len(own)} swept points are the schematic's, expected one")
    ratios = {}
    for name, senses in own[0].widths.items():
        if name not in drawn:
            raise FilterTapsError(f"{item.cell}: no extracted width at {name}")
        ratios[name] = {sense: drawn[name][sense] / senses[sense] for sense in SENSES}
    for result in item.results:
        result.predicted = {name: {sense: result.widths[name][sense] * ratios[name][sense] for sense in SENSES}
                            for name in result.widths}
    return ratios


def read_filter(cell, root=ROOT, limits=decks.LIMITS):
    try:
        source = tomllib.loads((Path(root) / "cells" / f"{cell}.toml").read_text())
        text = (Path(root) / source.get("schematic", f"cells/{cell}.cdl")).read_text()
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise FilterTapsError(f"cannot read {cell}: {error}") from None
    if "bench" not in source:
        raise FilterTapsError(f"cells/{cell}.toml names no bench, so {cell} is not a filter")
    if source["bench"] not in filtbench().DECKS:
        raise FilterTapsError(f"cells/{cell}.toml names bench {source['bench']}, which filtbench.py lacks")
    devices = tap_devices(source, cell)
    return Filter(cell, source["bench"], text, devices, schematic_point(text, cell, devices),
                  window(source["bench"], limits))


def plan(filters, cases, out, build=ROOT / "build"):
    """The runs of every point and of each drawn cell: (filter, point, condition, kind, folder, netlist), kind
    "widths", "drawn" or "charge"."""
    runs = []
    for item in filters:
        netlist = drawn_netlist(build, item.cell)
        for case in cases:
            runs.append((item, None, case, "drawn", Path(out) / item.cell / "drawn" / case.name, netlist))
        for point in points(item.cell, item.schematic):
            folder = Path(out) / item.cell / point.label()
            folder.mkdir(parents=True, exist_ok=True)
            (folder / f"{item.cell}.cdl").write_text(resized(item.text, item.cell, item.devices, point))
            for case in cases:
                runs.append((item, point, case, "widths", folder / case.name, folder / f"{item.cell}.cdl"))
            first = cases[0]
            runs.append((item, point, first, "charge", folder / f"charge_{first.corner.name}", None))
    return runs


def run(entry):
    item, point, case, kind, folder, netlist = entry
    bench = filtbench()
    folder.mkdir(parents=True, exist_ok=True)
    try:
        (folder / "header.inc").write_text(header_text(case.corner))
    except decks.CharacteriseError as error:
        raise FilterTapsError(str(error)) from None
    if kind in ("widths", "drawn"):
        text = bench.compose(bench.DECKS[item.bench][0], [folder / "header.inc", netlist], item.cell,
                             load_ff=case.load_ff)
    else:
        text = charge_deck(point, folder / "header.inc")
    try:
        bench.simulate(text, folder)
    except bench.BenchError as error:
        raise FilterTapsError(str(error)) from None
    return input_ff(folder, case.corner.vdd) if kind == "charge" else widths_of(folder)


def sweep(filters, cases, out, jobs=2, build=ROOT / "build"):
    runs = plan(filters, cases, out, build)
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        values = list(pool.map(run, runs))
    found, drawn = {}, {}
    for (item, point, case, kind, _, _), value in zip(runs, values):
        if kind == "drawn":
            drawn.setdefault(item.cell, {})[case.name] = value
            continue
        result = found.setdefault((item.cell, point), Result(point, {}, schematic=point == item.schematic))
        if kind == "widths":
            result.widths[case.name] = value
        else:
            result.input_ff = value
    for item in filters:
        item.results = [result for (cell, _), result in found.items() if cell == item.cell]
        item.ratios = predict(item, drawn[item.cell])
        choose(item.results, item.window).chosen = True
    return filters


def short(corner_name):
    return corner_name.split("_")[0]


def columns(cases):
    return (["cell", "length_um", "n_width_um", "p_width_um"]
            + [f"{case.label}_{sense}_ps" for case in cases for sense in SENSES]
            + [f"{case.label}_{sense}_extracted_ps" for case in cases for sense in SENSES]
            + ["lower_margin", "upper_margin", f"{short(cases[0].corner.name)}_tap_input_ff", "chosen"])


def row(item, result, cases):
    lower, upper = margins(result.predicted, item.window)
    point = result.point
    return ([item.cell, f"{point.length / 1000:g}", f"{point.n_width / 1000:g}", f"{point.p_width / 1000:g}"]
            + [f"{result.widths[case.name][sense]:.1f}" for case in cases for sense in SENSES]
            + [f"{result.predicted[case.name][sense]:.1f}" for case in cases for sense in SENSES]
            + [f"{lower:.3f}", f"{upper:.3f}",
               "" if result.input_ff is None else f"{result.input_ff:.2f}", "yes" if result.chosen else ""])


def csv_text(filters, cases):
    buffer = io.StringIO()
    writer = csv.writer(buffer, lineterminator="\n")
    writer.writerow(columns(cases))
    for item in filters:
        for result in item.results:
            writer.writerow(row(item, result, cases))
    return buffer.getvalue()


def describe(point):
    return (f"{point.length / 1000:g} um long with N {point.n_width / 1000:g} um and "
            f"P {point.p_width / 1000:g} um wide")


def markdown(filters, cases, command, tree, machine, simulator):
    corners = list(dict.fromkeys(case.corner for case in cases))
    loads = list(dict.fromkeys(case.load_ff for case in cases))
    described = " and ".join(f"{short(corner.name)} ({corner.name}, cornerMOSlv.lib mos_{corner.process}, "
                             f"{corner.vdd:g} V, {corner.temp:g} C)" for corner in corners)
    loaded = " and ".join(f"{load:g} fF" for load in loads)
    lines = ["# Filter tap length", "",
             "Each filter passes A through two taps to make D1 and D2 and votes A, D1 and D2, so the delay of one "
             "tap sets the longest pulse that never reaches Y. A tap is two inverters with long channels. This "
             "study sweeps the channel length of the tap devices of wv_filtw1_1 and wv_filtw2_1, and tries a "
             "narrower width at the schematic's length, to find the length that keeps the rejected width within "
             "the specification's window at both corners and every load on Y with the most margin.", "",
             "## Method", "",
             "A point is the cell's CDL with the l, and for a narrower point the w, of its tap devices replaced "
             "(the devices of stages tap1 and tap2 in cells/CELL.toml). It is bisected by the cell's filter bench "
             "(benches/filtbench.py with the deck filtw1.sp or filtw2.sp), the same deck that signoff runs on "
             f"the extracted layout, here on the schematic netlist. The corners are {described}, and Y is loaded "
             f"with {loaded}, the least and greatest loads of the bench, at each. A width is the longest rejected "
             "pulse of one sense, high (from 0 to VDD and back) or low.", "",
             "The kit's models give each source and drain of a schematic device a diffusion of its own, where "
             "the layout shares diffusions and adds wiring, so the extracted cell rejects pulses a few percent "
             "shorter. Each point's widths are therefore scaled, per corner, load and sense, by the drawn cell's "
             "width (its extracted netlist from `make extract`, bisected by the same deck) over the schematic "
             "width of the point the CDL holds, and the margins and the choice are taken on these extracted "
             "estimates. The estimate holds at the drawn point alone, so a new choice is drawn, extracted and "
             "swept again.", "",
             "The lower margin is the least width of both senses, corners and loads over the window's minimum, "
             "and the "
             "upper margin is the window's maximum over the greatest width. A point holds the window when both "
             "margins are at least 1. The chosen point is the point holding the window with the largest smaller "
             "margin; a tie goes to the larger other margin, then to the shorter length. Lengths step by "
             f"{LENGTH_STEP_NM} nm, because the generator centres each gate on the 5 nm grid. The tap input is the "
             "charge that an ideal source with 30 ps edges delivers into the first inverter of one tap, loaded by "
             f"the second, over a full swing, divided by VDD and averaged over rise and fall, at "
             f"{short(corners[0].name)}. It adds to the input capacitance of A.", ""]
    for item in filters:
        chosen = next(result for result in item.results if result.chosen)
        lower, upper = margins(chosen.predicted, item.window)
        lines += [f"## {item.cell}", "",
                  f"The window is {item.window[0]:g} to {item.window[1]:g} ps (bench {item.bench}). The taps of "
                  f"the schematic are {describe(item.schematic)}. The chosen point is {describe(chosen.point)}, "
                  f"with margins of {lower:.3f} and {upper:.3f}, and "
                  + ("it is the point of the schematic." if chosen.schematic else
                     "it is not the point of the schematic."), ""]
        if not chosen.schematic:
            own = next(result for result in item.results if result.schematic)
            lower, upper = margins(own.predicted, item.window)
            lines[-2] += f" The schematic's point has margins of {lower:.3f} and {upper:.3f}."
        scale = ", ".join(f"{item.ratios[case.name][sense]:.4f} ({case.text} {sense})"
                          for case in cases for sense in SENSES)
        lines += [f"The extracted over schematic widths of the drawn cell are {scale}.", ""]
        header = (["length (um)", "N width (um)", "P width (um)"]
                  + [f"{case.text} {sense} (ps)" for case in cases for sense in SENSES]
                  + [f"{case.text} {sense} extracted (ps)" for case in cases for sense in SENSES]
                  + ["lower margin", "upper margin", f"tap input {short(corners[0].name)} (fF)", "point"])
        lines += ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
        for result in item.results:
            cells = row(item, result, cases)[1:-1]
            note = ", ".join(text for text, flag in (("chosen", result.chosen), ("schematic", result.schematic))
                             if flag)
            lines.append("| " + " | ".join(cells + [note]) + " |")
        lines.append("")
    lines += ["## Run", "",
              f"Generated by wuvote/studies/filtertaps.py, run as `{command}` on {tree}, on the machine "
              f"`{machine}` with {simulator}. The rows are also written to doc/filter_taps.csv, which the "
              "datasheets of the filters read. The run folders hold each point's netlist, decks and ngspice "
              "output and are not committed."]
    return "\n".join(lines) + "\n"


def git(root, *args):
    try:
        result = subprocess.run(["git", "--no-optional-locks", *args], cwd=root, capture_output=True, text=True)
    except FileNotFoundError:
        raise FilterTapsError("git is not on PATH, so the run cannot name its commit") from None
    if result.returncode != 0:
        raise FilterTapsError(f"git {' '.join(args)} failed: {result.stderr.strip()}")
    return result.stdout


def tree_state(root=ROOT):
    commit = git(root, "rev-parse", "--short", "HEAD").strip()
    changed = git(root, "status", "--porcelain", "--", "cells", "benches", "wuvote", "signoff")
    return f"the working tree on top of {commit}" if changed.strip() else f"commit {commit}"


def simulator():
    try:
        result = subprocess.run(["ngspice", "-v"], capture_output=True, text=True)
    except FileNotFoundError:
        raise FilterTapsError("ngspice is not on PATH") from None
    match = re.search(r"ngspice-\S+", result.stdout)
    if not match:
        raise FilterTapsError("ngspice -v names no version")
    return match[0]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m wuvote.studies.filtertaps")
    parser.add_argument("cells", nargs="*", default=list(CELLS))
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at once")
    parser.add_argument("--out", help="run folder, build/filtertaps when not given")
    parser.add_argument("--doc", help="folder of filter_taps.md and filter_taps.csv, doc when not given")
    parser.add_argument("--build", help="build folder whose extracted/ holds the drawn cells, build when not "
                        "given")
    args = parser.parse_args(argv)
    out = Path(args.out or ROOT / "build" / "filtertaps")
    doc = Path(args.doc or ROOT / "doc")
    command = " ".join(["python -m wuvote.studies.filtertaps", *(argv if argv is not None else sys.argv[1:])])
    try:
        unknown = [cell for cell in args.cells if cell not in SWEEPS]
        if unknown:
            raise FilterTapsError(f"no sweep is set for {unknown[0]}")
        cases = conditions(decks.read_corners())
        tree, version = tree_state(), simulator()
        filters = sweep([read_filter(cell) for cell in args.cells], cases, out, args.jobs,
                        Path(args.build or ROOT / "build"))
        text = markdown(filters, cases, command, tree, platform.node(), version)
        table = csv_text(filters, cases)
    except (FilterTapsError, decks.CharacteriseError, OSError) as error:
        print(f"filtertaps: {error}", file=sys.stderr)
        return 1
    doc.mkdir(parents=True, exist_ok=True)
    (doc / "filter_taps.md").write_text(text)
    (doc / "filter_taps.csv").write_text(table)
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
