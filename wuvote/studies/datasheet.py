import argparse
import csv
import math
import re
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from . import area, comparison, filtertaps, picture
from ..characteriser import function, libparse
from ..characteriser.constraint import DISTURBED, KINDS, LOAD_PF

ROOT = Path(__file__).resolve().parents[2]
BUILD = ROOT / "build"
CORNERS = ("typ_1p20V_25C", "slow_1p08V_125C")
SITE_WIDTH = 0.48
PICTURE_WIDTH = 800

# (input slew in ns, load in pF), each a point of the characterisation grid
DELAY_POINTS = ((0.05, 0.003), (0.14, 0.01), (0.38, 0.03))
ENERGY_POINT = (0.05, 0.003)

UNITS = {"time_unit": "1ns", "voltage_unit": "1V", "leakage_power_unit": "1pW"}
SENSES = filtertaps.SENSES
COUNTS = comparison.COUNTS
TAP_COLUMNS = ("cell", "length_um", "n_width_um", "p_width_um", "lower_margin", "upper_margin", "chosen")



class DatasheetError(Exception):
    pass


@dataclass
class Corner:
    name: str
    voltage: float
    temperature: float
    functions: dict     # output -> Liberty function text
    directions: dict    # pin -> direction
    capacitance: dict   # input -> fF
    delays: dict        # (input, output) -> [(rise ps, fall ps) at each of DELAY_POINTS], None for no such edge
    energy: dict        # input -> fJ
    leakage: float      # pW
    least: tuple        # (when, pW)
    greatest: tuple
    constraints: dict = field(default_factory=dict)    # (kind, input) -> (data slews, clock slews, rows of ps)


def liberty_path(build, corner):
    return Path(build) / "lib" / f"wuvote_{corner}.lib"


def position(index, value, what, table):
    for number, point in enumerate(index):
        if math.isclose(point, value, rel_tol=1e-9, abs_tol=1e-15):
            return number
    grid = ", ".join(f"{point:g}" for point in index) or "none"
    raise DatasheetError(f"{what} {value:g} is not on the grid ({grid}) of "
                         f"{table.label()} at line {table.line}")


def lookup(table, library, slew, load):
    """The value of a two-dimensional table at a grid point, never interpolated."""
    index_1, index_2, values = table.table(library)
    row = position(index_1, slew, "input slew", table)
    column = position(index_2, load, "load", table)
    return values[row][column]


def number(group, attr):
    text = group.attrs.get(attr)
    if text is None:
        raise DatasheetError(f"{group.label()} at line {group.line} has no {attr}")
    try:
        return float(text)
    except ValueError:
        raise DatasheetError(f"{attr} of {group.label()} at line {group.line} "
                             f"is not a number: {text!r}") from None


def related(groups, pin, what, owner):
    found = [group for group in groups if group.attrs.get("related_pin") == pin]
    if len(found) != 1:
        raise DatasheetError(f"{owner.label()} at line {owner.line} has {len(found)} "
                             f"{what} groups related to {pin}, expected one")
    return found[0]


def clock_of(source, cell):
    """The clock of a cell precharged while it is low, or "" for a static cell."""
    try:
        return function.precharge_clock(source.get("precharge", ""), source["inputs"])
    except function.FunctionError as error:
        raise DatasheetError(f"cells/{cell}.toml: {error}") from None


def evaluated(parsed, clock):
    """The function during evaluate, for a function written as the clock AND the rest."""
    tree = parsed.tree
    rest = [node for node in tree[1:] if node != ("name", clock)]
    if tree[0] != "and" or len(rest) != len(tree) - 2:
        raise DatasheetError(f"'{parsed.text}' is not written as {clock} & (the evaluated function)")
    return rest[0] if len(rest) == 1 else ("and", *rest)


def edges(parsed, clock, pin):
    """The delay tables of an arc: both, but one for a data input of a dynamic cell, which can only move
    the output away from its precharged level."""
    if not clock or pin == clock:
        return ("cell_rise", "cell_fall")
    level = function.precharged_level(parsed, clock)
    if level is None:
        raise DatasheetError(f"'{parsed.text}' does not hold one level while {clock} is low")
    return ("cell_fall",) if level else ("cell_rise",)


def constraint_table(table, library):
    data, clock, values = table.table(library)
    if not data or not clock:
        raise DatasheetError(f"{table.label()} at line {table.line} is not a table of data by clock slew")
    return data, clock, [[value * 1e3 for value in row] for row in values]


def constraints(pin, clock, library):
    """The setup and hold tables of a data input against the clock."""
    found = {}
    groups = [timing for timing in pin.find("timing") if timing.attrs.get("related_pin") == clock]
    for kind, timing_type, key in KINDS:
        chosen = [timing for timing in groups if timing.attrs.get("timing_type") == timing_type]
        if len(chosen) > 1:
            raise DatasheetError(f"{pin.label()} at line {pin.line} has {len(chosen)} {timing_type} "
                                 f"groups related to {clock}, expected one")
        if chosen:
            if not chosen[0].find(key):
                raise DatasheetError(f"{timing_type} of {pin.label()} at line {chosen[0].line} has no {key}")
            found[kind] = constraint_table(chosen[0].one(key), library)
    if len(found) != len(KINDS):
        have = " and ".join(f"a {timing_type} group" for kind, timing_type, _ in KINDS if kind in found)
        lack = " and ".join(timing_type for kind, timing_type, _ in KINDS if kind not in found)
        raise DatasheetError(f"{pin.label()} at line {pin.line} has {have or 'no constraint group'} "
                             f"related to {clock} but no {lack}")
    return found


def check_units(library):
    for attr, unit in UNITS.items():
        if library.attrs.get(attr, "").replace(" ", "") != unit:
            raise DatasheetError(f"{attr} is {library.attrs.get(attr)!r}, not {unit}")
    load_unit = [[item.strip().lower() for item in args]
                 for args in library.complex.get("capacitive_load_unit", [])]
    if load_unit != [["1", "pf"]]:
        raise DatasheetError(f"capacitive_load_unit is {load_unit}, not (1, pf)")


def read_corner(path, cell, corner, inputs, outputs, clock=""):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"no Liberty file at {path}")
    try:
        library = libparse.read(path)
    except libparse.LibertyError as error:
        raise DatasheetError(str(error)) from None
    try:
        return corner_figures(library, cell, corner, inputs, outputs, clock)
    except (DatasheetError, libparse.LibertyError, function.FunctionError) as error:
        raise DatasheetError(f"{path}: {error}") from None


def corner_figures(library, cell, corner, inputs, outputs, clock=""):
    check_units(library)
    if not library.find("cell", cell):
        raise DatasheetError(f"no cell {cell}")
    group = library.one("cell", cell)

    # pins
    directions, capacitance, functions = {}, {}, {}
    for name in inputs + outputs:
        directions[name] = group.one("pin", name).attrs.get("direction", "")
    for name in inputs:
        capacitance[name] = number(group.one("pin", name), "capacitance") * 1e3
    for name in outputs:
        pin = group.one("pin", name)
        if "function" not in pin.attrs:
            raise DatasheetError(f"{pin.label()} at line {pin.line} has no function")
        functions[name] = pin.attrs["function"]
    if clock:
        pin = group.one("pin", clock)
        if pin.attrs.get("clock") != "true":
            raise DatasheetError(f"{pin.label()} at line {pin.line} is not marked clock : true")

    # delay and energy
    delays, energy = {}, {}
    for output in outputs:
        pin = group.one("pin", output)
        parsed = function.parse(functions[output])
        # the clock's arc comes first, as it times every data arc
        for name in sorted(inputs, key=lambda name: name != clock):
            if name not in parsed.names:
                continue
            timing = related(pin.find("timing"), name, "timing", pin)
            wanted = edges(parsed, clock, name)
            tables = []
            for key in ("cell_rise", "cell_fall"):
                if key in wanted:
                    if not timing.find(key):
                        raise DatasheetError(f"the {name} to {output} timing at line {timing.line} has no {key}")
                    tables.append(timing.one(key))
                elif timing.find(key):
                    raise DatasheetError(f"the {name} to {output} timing at line {timing.line} has a {key}, "
                                         "which a data input of a dynamic cell cannot cause")
                else:
                    tables.append(None)
            delays[name, output] = [
                tuple(None if table is None else lookup(table, library, slew, load) * 1e3 for table in tables)
                for slew, load in DELAY_POINTS]
    for name in inputs:
        powers = [power for output in outputs
                  for power in group.one("pin", output).find("internal_power")]
        power = related(powers, name, "internal_power", group)
        energy[name] = sum(lookup(power.one(kind), library, *ENERGY_POINT)
                           for kind in ("rise_power", "fall_power")) * 1e3

    # setup and hold
    timed = {}
    for name in inputs:
        if clock and name != clock:
            for kind, table in constraints(group.one("pin", name), clock, library).items():
                timed[kind, name] = table

    # leakage
    states = [(state.attrs.get("when", ""), number(state, "value"))
              for state in group.find("leakage_power")]
    if not states:
        raise DatasheetError(f"{group.label()} at line {group.line} has no leakage_power state")
    for when, value in states:
        # a net flow back into the supplies means a node had not settled when the state was read
        if value < 0:
            raise DatasheetError(f"leakage_power of {when or 'no state'} is negative ({value:g} pW)")
    states.sort(key=lambda state: (state[1], state[0]))
    return Corner(name=corner,
                  voltage=number(library, "nom_voltage"),
                  temperature=number(library, "nom_temperature"),
                  functions=functions, directions=directions, capacitance=capacitance,
                  delays=delays, energy=energy,
                  leakage=number(group, "cell_leakage_power"),
                  least=states[0], greatest=states[-1], constraints=timed)


def read_source(cell, root):
    path = Path(root) / "cells" / f"{cell}.toml"
    try:
        source = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise DatasheetError(f"{cell}: no generator source at cells/{cell}.toml") from None
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"cells/{cell}.toml cannot be read: {error}") from None
    for key in ("function", "inputs", "outputs"):
        if key not in source:
            raise DatasheetError(f"cells/{cell}.toml gives no {key}")
    return source


def form(cell, source, root):
    """The form named in the first comment of the CDL, such as static mirror majority-invert."""
    schematic = source.get("schematic")
    if not schematic:
        return None
    try:
        first = (Path(root) / schematic).read_text().splitlines()[:1]
    except OSError:
        return None
    match = re.match(rf"\*\s*{re.escape(cell)}\s*:\s*([^,]+),", first[0] if first else "")
    return match[1].strip() if match else None


def same_function(first, second):
    names = list(dict.fromkeys(first.names + second.names))
    for count in range(2 ** len(names)):
        values = {name: (count >> bit) & 1 for bit, name in enumerate(names)}
        if first.evaluate(values) != second.evaluate(values):
            return False
    return True


def textbook(node):
    """A function in the notation of a data book, such as !(AB + BC + CA)."""
    kind = node[0]
    if kind == "name":
        return node[1]
    if kind == "const":
        return str(node[1])
    if kind == "not":
        inner = textbook(node[1])
        return "!" + inner if node[1][0] in ("name", "const", "not") else f"!({inner})"
    if kind == "or":
        return " + ".join(textbook(item) for item in node[1:])
    if kind == "xor":
        return " ^ ".join(bracket(item, ("or",)) for item in node[1:])
    items = [bracket(item, ("or", "xor")) for item in node[1:]]
    # juxtaposition only reads unambiguously for one-letter names
    return "".join(items) if all(len(name) == 1 for name in leaves(node)) else " & ".join(items)


def leaves(node):
    if node[0] == "name":
        return [node[1]]
    if node[0] == "const":
        return []
    return [name for item in node[1:] for name in leaves(item)]


def bracket(node, kinds):
    text = textbook(node)
    return f"({text})" if node[0] in kinds else text


def label(corner, corners):
    short = corner.split("_")[0]
    if [name.split("_")[0] for name in corners].count(short) > 1:
        return corner
    return short


def size_of(cell, lef):
    if not lef.is_file():
        raise DatasheetError(f"no LEF file at {lef}")
    try:
        found = area.sizes(lef)
    except area.AreaError as error:
        raise DatasheetError(str(error)) from None
    if cell not in found:
        raise DatasheetError(f"{lef} has no MACRO {cell}")
    width, height = found[cell]
    sites = width / SITE_WIDTH
    if not math.isclose(sites, round(sites), abs_tol=1e-6):
        raise DatasheetError(f"{cell} is {width:g} um wide, not a whole number of "
                             f"{SITE_WIDTH} um sites")
    return width, height, round(sites)


@dataclass
class Filtering:
    bench: str
    window: tuple       # (least, greatest) rejected width in ps
    inverters: int      # per tap
    schematic: filtertaps.Point
    widths: dict        # corner -> {sense: ps}, extracted netlist
    rows: list          # rows of doc/filter_taps.csv for the cell
    input_label: str    # the corner of the tap input column
    cases: list         # (column label, text) of each corner and load of the tap study


def filter_widths(build, cell, corner):
    """The rejected width of each sense on the extracted netlist, from build/filters/CORNER/CELL.json."""
    try:
        found = comparison.read_widths(build, corner, cell, "extracted", cell)
    except comparison.ComparisonError as error:
        raise DatasheetError(str(error)) from None
    return {"high": found.high, "low": found.low}


def tap_rows(path, cell, labels):
    """The rows of the tap study for one cell, each with its figures as numbers."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise DatasheetError(f"no tap study at {path}") from None
    except (OSError, UnicodeDecodeError) as error:
        raise DatasheetError(f"{path} cannot be read: {error}") from None
    reader = csv.DictReader(text.splitlines())
    header = reader.fieldnames or []
    inputs = [name for name in header if re.fullmatch(r"[a-z]+_tap_input_ff", name)]
    wanted = (list(TAP_COLUMNS) + [f"{label}_{sense}_ps" for label in labels for sense in SENSES]
              + [f"{label}_{sense}_extracted_ps" for label in labels for sense in SENSES])
    if missing := [name for name in wanted if name not in header]:
        raise DatasheetError(f"{path} has no column {missing[0]}")
    if len(inputs) != 1:
        raise DatasheetError(f"{path} has {len(inputs)} tap input columns, expected one")
    rows = []
    for number, entry in enumerate(reader, 2):
        if None in entry or None in entry.values():
            raise DatasheetError(f"{path}:{number}: the row does not have the {len(header)} fields of the header")
        if entry["cell"] != cell:
            continue
        row = {"chosen": entry["chosen"]}
        if row["chosen"] not in ("yes", ""):
            raise DatasheetError(f"{path}:{number}: chosen is {row['chosen']!r}, not yes or empty")
        for name in [item for item in wanted if item not in ("cell", "chosen")] + inputs:
            try:
                row[name] = float(entry[name])
            except ValueError:
                raise DatasheetError(f"{path}:{number}: {name} is {entry[name]!r}, not a number") from None
            if not math.isfinite(row[name]) or row[name] <= 0:
                raise DatasheetError(f"{path}:{number}: {name} is {entry[name]!r}")
        row["tap_input_ff"] = row.pop(inputs[0])
        rows.append(row)
    if not rows:
        raise DatasheetError(f"{path} has no rows of {cell}")
    chosen = sum(row["chosen"] == "yes" for row in rows)
    if chosen != 1:
        raise DatasheetError(f"{path} marks {chosen} rows of {cell} as chosen, expected one")
    return rows, inputs[0].split("_")[0]


def same_point(row, point):
    return all(math.isclose(row[key] * 1000, value, abs_tol=1e-6) for key, value in
               (("length_um", point.length), ("n_width_um", point.n_width), ("p_width_um", point.p_width)))


def filtering(cell, source, build, corners, root, taps):
    """The rejected widths and the tap study of a filter cell."""
    try:
        devices = filtertaps.tap_devices(source, cell)
        text = (Path(root) / source.get("schematic", f"cells/{cell}.cdl")).read_text()
        point = filtertaps.schematic_point(text, cell, devices)
        window = filtertaps.window(source["bench"], Path(root) / "signoff" / "wuvote.limits.toml")
    except filtertaps.FilterTapsError as error:
        raise DatasheetError(str(error)) from None
    except OSError as error:
        raise DatasheetError(f"cannot read the schematic of {cell}: {error}") from None
    taps = Path(taps) if taps else Path(root) / "doc" / "filter_taps.csv"
    cases = [(filtertaps.label(corner, load), f"{corner.split('_')[0]} {load:g} fF")
             for corner in corners for load in filtertaps.LOADS_FF]
    rows, input_label = tap_rows(taps, cell, [key for key, _ in cases])
    if not any(same_point(row, point) for row in rows):
        raise DatasheetError(f"the taps of cells/{cell}.cdl ({filtertaps.describe(point)}) are not among the "
                             f"rows of {taps}, so the tap study is older than the schematic")
    stage = next(stage for stage in source["stage"] if stage.get("name") == filtertaps.TAP_STAGES[0])
    return Filtering(bench=source["bench"], window=window, inverters=len(stage["devices"]) // 2,
                     schematic=point, widths={corner: filter_widths(build, cell, corner) for corner in corners},
                     rows=rows, input_label=input_label, cases=cases)


def filter_sections(cell, figures, corners, labels, output):
    """The operation, rejected width and tap length of a filter, as lines of markdown."""
    least, greatest = figures.window
    taps = figures.schematic
    count = COUNTS.get(figures.inverters, figures.inverters)
    lines = ["## Operation", "",
             f"{output} is the majority of A, D1 and D2, where D1 is A through the first tap and D2 is D1 through "
             f"the second. Each tap is a chain of {count} inverters of N {taps.n_width / 1000:g} um "
             f"and P {taps.p_width / 1000:g} um with {taps.length / 1000:g} um channels. When A changes and holds, "
             f"D1 follows one tap's delay later, A and D1 then agree, and {output} takes the new level, so the "
             f"delay of A to {output} includes one tap's delay. A pulse on A that is shorter than one tap's delay "
             f"has ended before D1 moves, so no two inputs of the majority carry it at once and it never reaches "
             f"{output}. The rejected width holds for a pulse that begins after A has held its level for two taps' "
             f"delay. Closer to a data edge, D2 still holds the old level, and a pulse back to it can reach {output} "
             f"although it is shorter. The specification requires that every pulse of either sense up to at least "
             f"{least:g} ps is rejected, and none longer than {greatest:g} ps, at every corner.", ""]

    widths = figures.widths
    entries = [(widths[corner][sense], corner, sense) for corner in corners for sense in SENSES]
    low, high = min(entries), max(entries)
    named = dict(zip(corners, labels))
    rows = [[sense] + [f"{widths[corner][sense]:.1f}" for corner in corners] for sense in SENSES]
    lines += ["## Rejected pulse width", "",
              f"The rejected width is the longest pulse on A of one sense that does not take {output} past half "
              "the supply. A high pulse goes from 0 to VDD and back, and a low pulse from VDD to 0 and back. Both "
              f"are bisected on the extracted netlist by the filter bench (benches/filtbench.py, bench "
              f"{figures.bench}) that signoff runs, here with 5 fF on {output}. The bench also runs 1 fF and 100 fF, "
              "the ends of the load range of the tables, and the tap study below gives those widths.", ""]
    lines += table(["pulse"] + [f"{text} (ps)" for text in labels], rows) + [""]
    lines += [f"The least rejected width, {low[0]:.1f} ps ({low[2]} pulse at {named[low[1]]}), is "
              f"{low[0] / least:.3f} times the {least:g} ps minimum, and the {greatest:g} ps maximum is "
              f"{greatest / high[0]:.3f} times the greatest, {high[0]:.1f} ps ({high[2]} pulse at "
              f"{named[high[1]]}).", ""]

    chosen = next(row for row in figures.rows if row["chosen"] == "yes")
    own = ("The cell uses the chosen point." if same_point(chosen, taps) else
           f"The cell uses the point marked schematic and not the chosen point of {chosen['length_um']:g} um.")
    header = (["length (um)", "N width (um)", "P width (um)"]
              + [f"{text} {sense} (ps)" for _, text in figures.cases for sense in SENSES]
              + [f"{text} {sense} extracted (ps)" for _, text in figures.cases for sense in SENSES]
              + ["lower margin", "upper margin", f"tap input {figures.input_label} (fF)", "point"])
    shorts = [key for key, _ in figures.cases]
    rows = []
    for row in figures.rows:
        marks = [text for text, flag in (("chosen", row["chosen"] == "yes"), ("schematic", same_point(row, taps)))
                 if flag]
        rows.append([f"{row[key]:g}" for key in ("length_um", "n_width_um", "p_width_um")]
                    + [f"{row[f'{short}_{sense}_ps']:.1f}" for short in shorts for sense in SENSES]
                    + [f"{row[f'{short}_{sense}_extracted_ps']:.1f}" for short in shorts for sense in SENSES]
                    + [f"{row['lower_margin']:.3f}", f"{row['upper_margin']:.3f}", f"{row['tap_input_ff']:.2f}",
                       ", ".join(marks)])
    lines += ["## Tap length", "",
              "The tap study (`python -m wuvote.studies.filtertaps`, doc/filter_taps.md) bisects the schematic "
              "netlist with the tap devices resized, by the same bench at both corners with the least and "
              "greatest load on Y. The layout shares diffusions and adds wiring, so each point's widths are also "
              "given scaled, per corner, load and sense, by the drawn cell's extracted over schematic width (the "
              "extracted columns). The lower margin is the least extracted estimate of both senses, corners and "
              f"loads over the {least:g} ps minimum, and the upper "
              f"margin is the {greatest:g} ps maximum over the greatest. The study chooses the point that keeps "
              "both margins at least 1 with the largest smaller margin. The tap input is the input capacitance of "
              f"one tap, which adds to that of A. {own}", ""]
    lines += table(header, rows) + [""]
    return lines


def listed(items):
    return items[0] if len(items) == 1 else ", ".join(items[:-1]) + " and " + items[-1]


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(row) + " |" for row in rows]
    return lines


def cell_text(text):
    return f"`{text}`".replace("|", "\\|") if text else ""


def article(text):
    """a or an before a form such as static mirror or np-dynamic, the latter read letter by letter."""
    first = re.split(r"[\s-]", text, maxsplit=1)[0].lower()
    spelled = first.isalpha() and not re.search(r"[aeiouy]", first)
    if first[:1] in "aeiou" or (spelled and first[0] in "fhlmnrsx"):
        return "an"
    return "a"


def phases(cell, source, clock, parsed):
    """The precharge and evaluate phases of a dynamic cell, in words."""
    output = source["outputs"][0]
    level = function.precharged_level(parsed, clock)
    if level is None:
        raise DatasheetError(f"cells/{cell}.toml: {output} does not hold one level while {clock} is low")
    data = [name for name in source["inputs"] if name != clock]
    senses = {function.unateness(parsed, name, source["inputs"]) for name in data}
    if senses not in ({"positive_unate"}, {"negative_unate"}):
        raise DatasheetError(f"cells/{cell}.toml: the data inputs of '{parsed.text}' are not all of one sense")
    held, moved = ("high", "falls") if level else ("low", "rises")
    away, back = ("rise", "fall") if senses == {"positive_unate"} else ("fall", "rise")
    condition = textbook(evaluated(parsed, clock))
    return (f"{clock} is the clock, and the cell works in two phases. While {clock} is low (precharge), "
            f"{output} is held {held} whatever {listed(data)} are. When {clock} rises (evaluate), {output} "
            f"{moved} if {condition} is true and otherwise stays {held}, and it keeps its level until {clock} "
            f"falls. A data input may {back} only in precharge, at least the setup time before {clock} rises, "
            f"because an evaluated {output} cannot return until the next precharge. It may {away} in precharge "
            f"once the hold time after {clock} falls has passed, or during evaluate, where it moves {output} "
            "after the delay of its arc.")


def markdown(cell, source, form_text, size, corners, filter_figures=None):
    width, height, sites = size
    names = [corner.name for corner in corners]
    labels = [label(name, names) for name in names]
    inputs, outputs = source["inputs"], source["outputs"]
    first = corners[0]
    clock = clock_of(source, cell)
    equations = " and ".join(f"{output} = {textbook(function.parse(first.functions[output]).tree)}"
                             for output in outputs)
    drive = re.search(r"_(\d+)$", cell)
    kind = f"{form_text} gate" if form_text else "gate"
    if filter_figures:
        kind = form_text or "filter"
    strength = f" of drive strength X{drive[1]}" if drive else ""

    lines = [f"# {cell}", "",
             f"{cell} is {article(kind)} {kind}{strength} with {equations}. "
             f"The cell is {width:.2f} um wide ({sites} sites of {SITE_WIDTH:.2f} um) by "
             f"{height:.2f} um high, an area of {width * height:.2f} um2."]
    composition = source.get("kit_composition")
    if composition:
        lines[-1] += f" The nearest composition of kit cells is {listed(composition)}."
    if clock:
        lines += ["", phases(cell, source, clock, function.parse(first.functions[outputs[0]]))]
    lines += ["",
              f"![Layout of {cell}](../../build/doc/datasheets/{cell}.png)", "",
              f"The layout picture is drawn by the build from build/gds/{cell}.gds "
              "and is not committed.", ""]
    described = [f"{text} ({corner.name}, {corner.voltage:.2f} V, {corner.temperature:g} C)"
                 for text, corner in zip(labels, corners)]
    plural = "s" if len(described) > 1 else ""
    lines += [f"Figures are given at the corner{plural} {listed(described)}.", ""]
    if filter_figures:
        lines += filter_sections(cell, filter_figures, names, labels, outputs[0])

    # pins
    header = ["pin", "direction"] + [f"capacitance {text} (fF)" for text in labels] + ["function"]
    rows = [[name, first.directions[name]]
            + [f"{corner.capacitance[name]:.2f}" for corner in corners] + [""]
            for name in inputs]
    rows += [[name, first.directions[name]] + [""] * len(corners) + [cell_text(first.functions[name])]
             for name in outputs]
    lines += ["## Pins", ""] + table(header, rows) + [""]

    # delay
    header = (["arc", "input slew (ns)", "load (fF)"]
              + [f"{edge} {text} (ps)" for edge in ("rise", "fall") for text in labels])
    rows = []
    for arc in first.delays:
        for point, (slew, load) in enumerate(DELAY_POINTS):
            figures = [corner.delays[arc][point][edge] for edge in (0, 1) for corner in corners]
            rows.append([f"{arc[0]} to {arc[1]}", f"{slew:g}", f"{load * 1e3:g}"]
                        + ["-" if figure is None else f"{figure:.1f}" for figure in figures])
    lines += ["## Delay", "",
              "Delays are read at three points of the characterisation grid and are never "
              "interpolated. Rise and fall refer to the output edge."]
    if clock:
        output = outputs[0]
        (missing,) = {"cell_rise", "cell_fall"} - set(edges(function.parse(first.functions[output]), clock,
                                                           next(name for name in inputs if name != clock)))
        lines[-1] += (f" {clock} to {output} is timed with the data inputs set up before {clock} rises, "
                      f"and the data arcs with {clock} already high. A data input can only move {output} "
                      f"away from its precharged level, so its {missing[5:]} delay is shown as -.")
    lines += [""] + table(header, rows) + [""]

    # energy
    slew, load = ENERGY_POINT
    rows = [[name] + [f"{corner.energy[name]:.2f}" for corner in corners]
            for name in sorted(inputs, key=lambda name: name != clock)]
    lines += ["## Energy", ""]
    if clock:
        data = listed([name for name in inputs if name != clock])
        lines += ["The internal energy of an input is the sum of rise_power and fall_power of its "
                  f"internal_power group at an input slew of {slew:g} ns and a load of {load * 1e3:g} fF. "
                  f"For {clock} it covers one evaluate and one precharge edge of {outputs[0]}. For {data} it "
                  f"covers the input moving {outputs[0]} during evaluate and returning in the next precharge, "
                  "which moves no output. Neither includes the switching energy of the load (CV2).", ""]
    else:
        lines += ["The internal energy of an input is the sum of rise_power and fall_power of its "
                  f"internal_power group at an input slew of {slew:g} ns and a load of {load * 1e3:g} fF. "
                  "It covers one rising and one falling output edge and excludes the switching "
                  "energy of the load (CV2).", ""]
    lines += table(["pin"] + [f"{text} (fJ)" for text in labels], rows) + [""]

    # setup and hold
    if clock:
        data_slews, clock_slews, _ = next(iter(first.constraints.values()))
        lines += ["## Setup and hold", "",
                  f"Setup is the time by which a falling data input must precede the rising edge of {clock}, "
                  f"and hold the time by which a rising data input must follow the falling edge of {clock}. "
                  f"Both are taken between the 50% points, and a negative figure lets the data edge come "
                  f"that much after {clock} rises (setup) or before {clock} falls (hold). A constraint holds "
                  f"when {outputs[0]} moves by less than {DISTURBED:.0%} of VDD into {LOAD_PF * 1e3:g} fF in "
                  "every side state. Rows are the data slew and columns the clock slew.", ""]
        header = (["pin", "data slew (ns)"]
                  + [f"{text}, {clock} slew {value:g} ns (ps)" for text in labels for value in clock_slews])
        for kind in ("setup", "hold"):
            rows = []
            for name in inputs:
                if name == clock:
                    continue
                for row, value in enumerate(data_slews):
                    rows.append([name, f"{value:g}"] + [f"{corner.constraints[kind, name][2][row][column]:.1f}"
                                                        for corner in corners
                                                        for column in range(len(clock_slews))])
            lines += [f"### {kind.capitalize()}", ""] + table(header, rows) + [""]

    # leakage
    rows = [["cell_leakage_power"] + [f"{corner.leakage:.1f}" for corner in corners]]
    for text, pick in (("least state", "least"), ("greatest state", "greatest")):
        rows.append([text] + [f"{getattr(corner, pick)[1]:.1f} ({cell_text(getattr(corner, pick)[0])})"
                              for corner in corners])
    lines += ["## Leakage", "",
              "The figure cell_leakage_power is the mean over all input states. The least and "
              "greatest leakage_power states are given with their condition."]
    if clock:
        lines[-1] += f" A state with {clock} high is read in evaluate, after {clock} has risen from precharge."
    lines += [""] + table(["leakage"] + [f"{text} (pW)" for text in labels], rows) + [""]

    lines += ["## Source", "",
              "The figures come from `python -m wuvote.characteriser.characterise`, which simulates the netlist of "
              "`signoff extract` in ngspice. Delay is measured between the 50% points of input and "
              "output, and slew between the 20% and 80% points."]
    if filter_figures:
        lines += ["The rejected widths come from `python -m wuvote.studies.filterwidth`, which runs the filter "
                  "bench on the same netlist, and the tap rows from doc/filter_taps.csv.",
                  "This page is generated by `python -m wuvote.studies.datasheet` from the Liberty files in "
                  "build/lib, the LEF in build/lef, the widths in build/filters and doc/filter_taps.csv and must "
                  "not be edited."]
    else:
        lines += ["This page is generated by `python -m wuvote.studies.datasheet` from the Liberty files in "
                  "build/lib and the LEF in build/lef and must not be edited."]
    return "\n".join(lines) + "\n"


def sheet(cell, build=BUILD, corners=CORNERS, root=ROOT, taps=None):
    """The markdown datasheet of a cell, from the Liberty and LEF of a build folder, and for a filter its
    rejected widths and the tap study (doc/filter_taps.csv unless taps names another file)."""
    build = Path(build)
    source = read_source(cell, root)
    inputs, outputs = list(source["inputs"]), list(source["outputs"])
    clock = clock_of(source, cell)
    if clock and len(outputs) != 1:
        raise DatasheetError(f"cells/{cell}.toml: a dynamic cell is described with one output, not {len(outputs)}")
    size = size_of(cell, build / "lef" / f"{cell}.lef")
    figures = [read_corner(liberty_path(build, corner), cell, corner, inputs, outputs, clock)
               for corner in corners]

    # the generator source and every corner must agree on the function
    if len(outputs) == 1:
        wanted = function.parse(source["function"])
        for corner in figures:
            if not same_function(wanted, function.parse(corner.functions[outputs[0]])):
                raise DatasheetError(f"{liberty_path(build, corner.name)}: function of {outputs[0]} "
                                     f"'{corner.functions[outputs[0]]}' differs from "
                                     f"'{source['function']}' of cells/{cell}.toml")
    arcs = [list(corner.delays) for corner in figures]
    if any(found != arcs[0] for found in arcs):
        raise DatasheetError(f"{cell}: the corners give different timing arcs")

    # one table of each constraint shows every data input at every corner, so they must share a grid
    grids = {(corner.name, kind, name): tuple(map(tuple, found[:2]))
             for corner in figures for (kind, name), found in corner.constraints.items()}
    if len(set(grids.values())) > 1:
        first, *others = grids.items()
        other = next(item for item in others if item[1] != first[1])
        raise DatasheetError(f"{cell}: the {first[0][1]} of {first[0][2]} at {first[0][0]} and the "
                             f"{other[0][1]} of {other[0][2]} at {other[0][0]} are on different grids")
    filter_figures = None
    if "bench" in source:
        if len(outputs) != 1 or clock:
            raise DatasheetError(f"cells/{cell}.toml: a filter is described with one output and no clock")
        filter_figures = filtering(cell, source, build, corners, root, taps)
    return markdown(cell, source, form(cell, source, root), size, figures, filter_figures)


def write(cell, build=BUILD, corners=CORNERS, root=ROOT):
    """Write build/doc/datasheets/CELL.md and draw CELL.png beside it."""
    build = Path(build)
    gds = build / "gds" / f"{cell}.gds"
    text = sheet(cell, build, corners, root)
    if not gds.is_file():
        raise DatasheetError(f"no GDS file at {gds}")
    folder = build / "doc" / "datasheets"
    try:
        picture.draw(gds, folder / f"{cell}.png", PICTURE_WIDTH)
    except picture.PictureError as error:
        raise DatasheetError(str(error)) from None
    (folder / f"{cell}.md").write_text(text)
    return folder / f"{cell}.md"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m wuvote.studies.datasheet")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--build", default=str(BUILD))
    args = parser.parse_args(argv)
    try:
        for cell in args.cells:
            write(cell, Path(args.build))
    except (DatasheetError, OSError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
