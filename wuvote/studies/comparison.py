import argparse
import csv
import json
import math
import sys
import textwrap
import tomllib
from dataclasses import dataclass
from pathlib import Path

from ..characteriser import function
from ..characteriser.characterise import Target, characterise
from ..characteriser.decks import LIMITS, LOADS, ROOT, SLEWS, CharacteriseError, read_corners, subckt_ports
from ..text import read_text
from . import kit
from .area import AreaError, kit_lef, sizes

# delays and energies are read at one grid point: a 0.14 ns input slew into 10 fF
POINT = (2, 2)
SLEW, LOAD = SLEWS[POINT[0]], LOADS[POINT[1]]


def filter_composition(delay, nets):
    """Delay gates from A through nets, two taps of them ending at D1 and D2, and the majority of A, D1 and D2."""
    chain = [(delay, net, {"A": source}) for source, net in zip(["A"] + nets, nets)]
    majority = [("sg13g2_o21ai_1", "carry", {"A1": "A", "A2": "D1", "B1": "D2"}),
                ("sg13g2_nand2_1", "both", {"A": "A", "B": "D1"}),
                ("sg13g2_nand2_1", "Y", {"A": "carry", "B": "both"})]
    return {"function": "A", "inputs": ["A"], "output": "Y", "tap": (delay, len(nets) // 2),
            "gates": chain + majority}


# each kit composition: its gates, as (cell, output net, {cell pin: net})
COMPOSITIONS = {
    "maj3i": {
        "function": "!(A&B | B&C | C&A)",
        "inputs": ["A", "B", "C"],
        "output": "Y",
        "gates": [("sg13g2_o21ai_1", "carry", {"A1": "A", "A2": "B", "B1": "C"}),
                  ("sg13g2_nand2_1", "both", {"A": "A", "B": "B"}),
                  ("sg13g2_and2_1", "Y", {"A": "carry", "B": "both"})],
    },
    "maj3clk": {
        "function": "CLK&(A&B | B&C | C&A)",
        "inputs": ["A", "B", "C", "CLK"],
        "output": "Y",
        "gates": [("sg13g2_o21ai_1", "carry", {"A1": "A", "A2": "B", "B1": "C"}),
                  ("sg13g2_nand2_1", "both", {"A": "A", "B": "B"}),
                  ("sg13g2_nand2_1", "majority", {"A": "carry", "B": "both"}),
                  ("sg13g2_and2_1", "Y", {"A": "majority", "B": "CLK"})],
    },
    "filtw1": filter_composition("sg13g2_dlygate4sd1_1", ["T1", "D1", "T2", "D2"]),
    "filtw2": filter_composition("sg13g2_dlygate4sd3_1", ["T1", "D1", "T2", "D2"]),
    # weighed for the narrow filter and set aside; its rejected width is still measured to show why
    "filtw1_sd3": {**filter_composition("sg13g2_dlygate4sd3_1", ["D1", "D2"]), "instead_of": "filtw1"},
}

DATA_PINS = ("A", "B", "C")

# the specification row that gives each dynamic cell's least clock period, as `signoff sim` leaves it
PERIOD_ROWS = {"wv_majnp_1": "np_period"}
PERIOD_BENCH = "npperiod"
PERIOD_UNIT = "ps"
VALUES_COLUMNS = ("row", "where", "value", "unit", "netlist")

SENSES = ("high", "low")
COUNTS = {1: "one", 2: "two", 3: "three", 4: "four"}


class ComparisonError(Exception):
    pass


def composition_of(cell, source):
    """The composition that cells/CELL.toml names, once its gates agree with the toml's list."""
    name = source.get("comparison")
    if name not in COMPOSITIONS or "instead_of" in COMPOSITIONS[name]:
        raise ComparisonError(f"cells/{cell}.toml names no known comparison ({name!r})")
    gates = [gate for gate, _, _ in COMPOSITIONS[name]["gates"]]
    if gates != source.get("kit_composition"):
        raise ComparisonError(f"cells/{cell}.toml gives the composition {source.get('kit_composition')}, "
                              f"and {name} wires {gates}")
    return name


def set_aside(name):
    return [other for other, spec in COMPOSITIONS.items() if spec.get("instead_of") == name]


def composition_netlist(name, build, folder=None):
    """A subcircuit wiring the extracted kit cells of a composition, with no wiring of its own."""
    spec = COMPOSITIONS[name]
    subckt = f"kit_{name}"
    lines = [f"* {subckt}: nearest composition of sg13g2_stdcell gates, written by wuvote/studies/comparison.py"]
    # a gate used twice is included once, since ngspice refuses a second definition of its subckt
    for cell in dict.fromkeys(cell for cell, _, _ in spec["gates"]):
        lines.append(f".include '{kit.extracted(cell, build).resolve()}'")
    lines.append(f".subckt {subckt} {spec['output']} {' '.join(spec['inputs'])} VDD VSS")
    for index, (cell, output, pins) in enumerate(spec["gates"]):
        ports = subckt_ports(kit.extracted(cell, build), cell)
        nodes = []
        for port in ports:
            if port in ("VDD", "VSS"):
                nodes.append(port)
            elif port in pins:
                nodes.append(pins[port])
            elif port in ("X", "Y"):
                nodes.append(output)
            else:
                raise ComparisonError(f"{cell} port {port} has no net in the composition {name}")
        lines.append(f"x{index} {' '.join(nodes)} {cell}")
    lines += [".ends", ""]
    path = Path(folder or build / "characterise" / "comparison") / f"{subckt}.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines))
    return Target(subckt, path, [spec["output"]] + spec["inputs"] + ["VDD", "VSS"], list(spec["inputs"]),
                  {spec["output"]: spec["function"]})


def dynamic_clock(result):
    """The clock of a dynamic cell's characterisation, or "" for a static one."""
    try:
        return function.precharge_clock(result.get("precharge") or "", result.get("inputs", []))
    except function.FunctionError as error:
        raise ComparisonError(f"{result.get('cell', '?')}: {error}") from None


def entry(table, point, where):
    i, j = point
    try:
        value = table[i][j]
    except (TypeError, IndexError, KeyError):
        raise ComparisonError(f"{where} has no value at grid point {point}") from None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ComparisonError(f"{where} at grid point {point} is {value!r}, not a number")
    return float(value)


def item(mapping, key, where):
    if not isinstance(mapping, dict) or key not in mapping:
        raise ComparisonError(f"{where} has no {key}")
    return mapping[key]


def grid_point(result, slew=SLEW, load=LOAD):
    """The indices of slew and load in the grid of one characterisation."""
    where = f"{result.get('cell', '?')} at {result.get('corner', '?')}"
    indices = []
    for name, value, unit, scale in (("slews", slew, "ns", 1), ("loads", load, "fF", 1000)):
        found = [index for index, given in enumerate(item(result, name, where))
                 if isinstance(given, (int, float)) and math.isclose(given, value, rel_tol=1e-9)]
        if len(found) != 1:
            raise ComparisonError(f"{where} is not characterised at {value * scale:g} {unit}")
        indices.append(found[0])
    return tuple(indices)


def figures(result, point=POINT, clock=None):
    """Delays in ps, energies in fJ and leakage in pW of one characterisation at one grid point.

    A delay is None where the arc has no such output edge, and each energy is a (rise, fall) pair.
    clock names the input of the CLK columns, by default the cell's own clock if it is dynamic."""
    where = f"{result.get('cell', '?')} at {result.get('corner', '?')}"
    own = dynamic_clock(result)
    clock = own if clock is None else clock
    wanted, level = {}, None
    if own:
        functions = item(result, "functions", where)
        if len(functions) != 1:
            raise ComparisonError(f"{where}: a dynamic cell is compared with one output, not {len(functions)}")
        (text,) = functions.values()
        level = function.precharged_level(text, own)
        if level is None:
            raise ComparisonError(f"{where}: '{text}' does not hold one level while {own} is low")
        # a data input can only move the output away from its precharged level
        wanted = {pin: ("cell_fall",) if level else ("cell_rise",) for pin in result["inputs"] if pin != own}

    row = {"arcs": {}, "energy": {}, "clock": clock, "precharged": level}
    for arc in item(result, "arcs", where):
        pin = item(arc, "pin", f"an arc of {where}")
        label = f"{where}, arc {pin}"
        if pin in row["arcs"]:
            raise ComparisonError(f"{where} has two arcs of {pin}")
        edges = wanted.get(pin, ("cell_rise", "cell_fall"))
        delays = []
        for key in ("cell_rise", "cell_fall"):
            if key in edges:
                delays.append(entry(item(arc, key, label), point, f"{label} {key}") * 1000)
            elif key in arc:
                raise ComparisonError(f"{label} has a {key}, which a data input of a dynamic cell cannot cause")
            else:
                delays.append(None)
        row["arcs"][pin] = tuple(delays)
        row["energy"][pin] = tuple(entry(item(arc, key, label), point, f"{label} {key}") * 1000
                                   for key in ("rise_power", "fall_power"))
    missing = [pin for pin in item(result, "inputs", where) if pin not in row["arcs"]]
    if missing:
        raise ComparisonError(f"{where} has no arc of {missing[0]}")

    states = item(result, "leakage", where)
    if not states:
        raise ComparisonError(f"{where} has no leakage state")
    powers = []
    for state in states:
        power = item(state, "power", f"a leakage state of {where}")
        if isinstance(power, bool) or not isinstance(power, (int, float)) or not math.isfinite(power):
            raise ComparisonError(f"{where}: leakage of {state.get('when', '?')} is {power!r}, not a number")
        # a net flow back into the supplies means a node had not settled when the leakage was read
        if power < 0:
            raise ComparisonError(f"{where}: leakage of {state.get('when', '?')} is negative ({power:.1f} pW)")
        powers.append(power)
    row["leakage"] = sum(powers) / len(powers)
    return row


def read_periods(path, row, corners):
    """{corner: least clock period in ps} of one specification row, from the values.csv of signoff sim."""
    path = Path(path)
    if not path.exists():
        raise ComparisonError(f"no {path}: run signoff sim signoff/wuvote.toml {PERIOD_BENCH}")
    try:
        lines = list(csv.reader(read_text(path, "values file", ComparisonError).splitlines()))
    except csv.Error as error:
        raise ComparisonError(f"{path} is garbled: {error}") from None
    if not lines or tuple(name.strip() for name in lines[0]) != VALUES_COLUMNS:
        raise ComparisonError(f"{path}: the header is not {','.join(VALUES_COLUMNS)}")
    found = {}
    for number, fields in enumerate(lines[1:], start=2):
        if not fields:
            continue
        if len(fields) != len(VALUES_COLUMNS):
            raise ComparisonError(f"{path} line {number}: {len(fields)} fields, not {len(VALUES_COLUMNS)}")
        values = dict(zip(VALUES_COLUMNS, (field.strip() for field in fields)))
        if values["row"] != row:
            continue
        if values["where"] in found:
            raise ComparisonError(f"{path} line {number}: {row} at {values['where']} is given twice")
        found[values["where"]] = (number, values)

    periods = {}
    for corner in corners:
        if corner not in found:
            known = ", ".join(found) or "no corner"
            raise ComparisonError(f"{path} has no {row} at {corner} ({row} is given at {known})")
        number, values = found[corner]
        where = f"{path} line {number}: {row} at {corner}"
        if not values["value"]:
            raise ComparisonError(f"{where} has no value, so the bench measured nothing")
        try:
            period = float(values["value"])
        except ValueError:
            raise ComparisonError(f"{where} is {values['value']!r}, not a number") from None
        if not math.isfinite(period) or period <= 0:
            raise ComparisonError(f"{where} is {values['value']}, not a period")
        if values["unit"] != PERIOD_UNIT:
            raise ComparisonError(f"{where} is in {values['unit'] or 'no unit'!r}, not {PERIOD_UNIT}")
        if values["netlist"] != "layout":
            raise ComparisonError(f"{where} was simulated on the {values['netlist'] or 'unnamed'} netlist, "
                                  "not the extracted layout")
        periods[corner] = period
    return periods


@dataclass
class Widths:
    """The longest rejected pulse of each sense on one netlist at one corner, as filterwidth found it."""
    high: float     # ps
    low: float      # ps
    deck: str       # the bench deck that bisected them


def read_widths(build, corner, name, netlist, cell):
    path = Path(build) / "filters" / corner / f"{name}.json"
    if not path.exists():
        raise ComparisonError(f"no rejected widths at {path}: run python -m wuvote.studies.filterwidth {cell}")
    try:
        found = json.loads(read_text(path, "width file", ComparisonError))
    except json.JSONDecodeError as error:
        raise ComparisonError(f"{path} is garbled: {error}") from None
    if not isinstance(found, dict):
        raise ComparisonError(f"{path} is garbled: it holds no object")
    for key, wanted in (("name", name), ("corner", corner), ("netlist", netlist)):
        if found.get(key) != wanted:
            raise ComparisonError(f"{path} gives the {key} {found.get(key)!r}, not {wanted!r}")
    values = {}
    for sense in SENSES:
        value = found.get(f"{sense}_ps")
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise ComparisonError(f"{path}: {sense}_ps is {value!r}, not a width")
        values[sense] = float(value)
    deck = found.get("deck")
    if not isinstance(deck, str) or not deck:
        raise ComparisonError(f"{path} names no bench deck")
    return Widths(values["high"], values["low"], deck)


def width_limit(bench, path=LIMITS):
    """The specification row that caps the rejected width of a filter bench, and its max in ps."""
    try:
        config = tomllib.loads(read_text(path, "specification", ComparisonError))
    except tomllib.TOMLDecodeError as error:
        raise ComparisonError(f"{path} is garbled: {error}") from None
    rows = [row for row in config.get("spec", []) if row.get("figure") == f"{bench}.width_ps" and "max" in row]
    if len(rows) != 1:
        raise ComparisonError(f"{path} gives {len(rows)} rows with a max of {bench}.width_ps, not one")
    (row,) = rows
    if row.get("unit") != "ps":
        raise ComparisonError(f"{path}: row {row.get('name')} is in {row.get('unit')!r}, not ps")
    return row.get("name", "?"), float(row["max"])


@dataclass
class SetAside:
    """A composition weighed for a filter and not taken."""
    name: str       # key of COMPOSITIONS
    cell: str       # the filter it was weighed for
    taken: str      # key of the composition that was taken
    widths: dict    # {corner: Widths}
    taken_widths: dict  # {corner: Widths} of the composition taken
    row: str        # the specification row of the most the filter may reject
    limit: float    # ps


@dataclass
class Row:
    corner: str
    cell: str
    found: dict     # figures()
    area: float     # um2
    period: float | None = None    # ps, of a dynamic cell
    period_row: str = ""           # the specification row that gives it
    widths: Widths | None = None   # of a filter


def energies(found):
    """Energy in fJ of one data edge, of a CLK rise plus fall, and per clock cycle at one data transition."""
    clock = found["clock"]
    data = [sum(pair) / 2 for pin, pair in found["energy"].items() if pin != clock]
    if not data:
        raise ComparisonError("no data input to take the energy of")
    edge = sum(data) / len(data)
    clock_pair = sum(found["energy"][clock]) if clock else None
    # a dynamic cell pays for its clock in every cycle, and a composition only shows its CLK pair
    cycle = edge + clock_pair if found.get("precharged") is not None else edge
    return edge, clock_pair, cycle


def pair(delays):
    return " / ".join("-" if delay is None else f"{delay:.1f}" for delay in delays)


def listed(items):
    return items[0] if len(items) == 1 else ", ".join(items[:-1]) + " and " + items[-1]


def gate_list(gates):
    """Gates in order, a run of one gate written once with its count."""
    runs = []
    for gate in gates:
        if runs and runs[-1][0] == gate:
            runs[-1][1] += 1
        else:
            runs.append([gate, 1])
    return " + ".join(gate if count == 1 else f"{count} x {gate}" for gate, count in runs)


def tap_text(name):
    delay, count = COMPOSITIONS[name]["tap"]
    return f"{COUNTS.get(count, str(count))} {delay} per tap"


def rejected_text(widths):
    """High and low widths at each corner, as a phrase."""
    return ", and ".join(f"up to {found.high:.1f} and {found.low:.1f} ps at {corner}"
                         for corner, found in widths.items())


def over_limit(widths, limit):
    return [corner for corner, found in widths.items() if max(found.high, found.low) > limit]


def aside_text(entry):
    text = (f"The composition of {entry.cell} takes {tap_text(entry.taken)}. With {tap_text(entry.name)} "
            f"(kit_{entry.name}), high and low pulses are rejected {rejected_text(entry.widths)}.")
    over = over_limit(entry.widths, entry.limit)
    if over:
        text += (f" That is more than the {entry.limit:g} ps that row {entry.row} allows at {listed(over)}, "
                 "so that composition is set aside.")
    else:
        text += f" That is within the {entry.limit:g} ps of row {entry.row} at every corner."
    taken = over_limit(entry.taken_widths, entry.limit)
    if taken:
        text += (" The composition taken exceeds it too, rejecting "
                 f"{rejected_text({corner: entry.taken_widths[corner] for corner in taken})}.")
    return text


def filter_section(rows, aside=()):
    decks = listed(list(dict.fromkeys(f"`benches/{row.widths.deck}`" for row in rows)))
    design = ("A transient filter passes A to Y once A has held for about one tap's delay, because Y is the majority "
              "of A, A through one tap (D1) and A through two taps (D2). The composition builds each tap from kit "
              "delay gates and the majority from sg13g2_o21ai_1 and two sg13g2_nand2_1.")
    widths = ("The rejected high and low pulses are the longest high and the longest low pulse on A that do not "
              f"reach Y. Each is bisected by the filter's bench deck ({decks}) on the extracted netlist of the cell, "
              "or on the composition of the kit cells' extracted netlists, at each corner. They are written to "
              "build/filters by `python -m wuvote.studies.filterwidth`. Delay, energy and leakage are read as for "
              f"the voters, at {SLEW:g} ns into {LOAD * 1000:g} fF, and the energy of an A edge is the mean of the "
              "rise_power and fall_power of A.")
    paragraphs = [design, widths] + [aside_text(entry) for entry in aside]

    lines = ["## Transient filters", ""]
    for paragraph in paragraphs:
        lines += textwrap.wrap(paragraph, width=105, break_on_hyphens=False) + [""]
    lines += ["| corner | cell | delay A rise/fall (ps) | rejected high/low pulse (ps) | energy per A edge (fJ) | "
              "leakage (pW) | area (um2) |",
              "|---|---|---|---|---|---|---|"]
    for row in rows:
        found = row.found
        if list(found["arcs"]) != ["A"]:
            raise ComparisonError(f"{row.cell} at {row.corner}: a filter has the one input A, "
                                  f"not {', '.join(found['arcs'])}")
        edge = sum(found["energy"]["A"]) / 2
        lines.append(f"| {row.corner} | {row.cell} | {pair(found['arcs']['A'])} | "
                     f"{row.widths.high:.1f} / {row.widths.low:.1f} | {edge:.2f} | {found['leakage']:.1f} | "
                     f"{row.area:.2f} |")
    return lines


def markdown(rows, aside=()):
    voters = [row for row in rows if row.widths is None]
    filters = [row for row in rows if row.widths is not None]
    design = ("Each wuvote cell is set beside the nearest composition of sg13g2_stdcell gates with the same function. "
              "Both are characterised by `wuvote/characteriser/characterise.py` on the netlists of `signoff extract`. "
              "The composition is the kit cells' extracted netlists wired together with no wiring capacitance "
              "between them, which favours the kit side slightly. Every figure is taken at an input slew of "
              f"{SLEW:g} ns and a load of {LOAD * 1000:g} fF, the only point at which the compositions are simulated, "
              "and each delay is that of the worst side state of its input. Leakage is the mean over all input states.")
    energy = ("Energies are internal energies, less the load's CV2, averaged over the side states in which the input "
              "moves Y. A data edge is one edge of A, B or C, and its energy is the mean of the rise_power and "
              "fall_power of A, B and C. One data transition per cycle means that in every clock cycle exactly one "
              "data input rises or falls once. A static cell or composition spends energy only when an input moves, "
              "so its energy per cycle is the energy of one data edge.")
    paragraphs = [design, energy]

    dynamic = {}
    for row in voters:
        if row.found.get("precharged") is not None:
            dynamic.setdefault(row.found["precharged"], []).append(row.cell)
    if dynamic:
        cells = listed(list(dict.fromkeys(cell for level in sorted(dynamic) for cell in dynamic[level])))
        paragraphs.append(
            f"A dynamic cell ({cells}) is precharged while CLK is low and evaluates while it is high, in every cycle "
            "and whether the data moves or not. Its energy per cycle is therefore the rise_power plus fall_power of "
            "CLK, given in the CLK column, plus one data edge. The CLK pair is averaged over the data states in "
            "which Y leaves its precharged level in evaluate and returns to it in precharge (a majority of A, B "
            "and C high). The rise_power of a data input is that input rising during evaluate and moving Y, and "
            "its fall_power is the input falling during the following precharge, after Y has been precharged. "
            "The CLK column of a composition is the energy of a CLK rise and fall through its last gate. It is not "
            "part of the composition's energy per cycle, which counts the data alone, and adds to it where CLK is "
            "toggled in every cycle.")
    notes = ["A cell without a clock has no CLK arc and shows - in the CLK columns. The minimum clock period "
             "applies to dynamic cells only, and a static cell or composition, which has no precharge phase, "
             "shows - there."]
    for level, cells in sorted(dynamic.items()):
        cells = listed(list(dict.fromkeys(cells)))
        moves, held, missing = ("lower", "high", "rise") if level else ("raise", "low", "fall")
        notes.append(f"The data inputs of {cells} can only {moves} Y during evaluate, because Y is held {held} "
                     f"while CLK is low, so their {missing} delay is shown as -.")
    periodic = list(dict.fromkeys(f"{row.period_row} ({row.cell})" for row in voters if row.period is not None))
    if periodic:
        notes.append(f"The minimum clock period is the figure `{PERIOD_BENCH}.min_period_ps` of "
                     f"`signoff sim signoff/wuvote.toml {PERIOD_BENCH}`, row {listed(periodic)} of the specification, "
                     "the least clock period of 50% duty at which every input code evaluates correctly on the "
                     "extracted netlist.")
    paragraphs.append(" ".join(notes))

    lines = ["# Comparison with kit compositions",
             "",
             "Generated by `python -m wuvote.studies.comparison` (`make studies`), which CI runs on every landing; do not edit.",
             ""]
    for paragraph in paragraphs:
        lines += textwrap.wrap(paragraph, width=105, break_on_hyphens=False) + [""]
    lines += ["| corner | cell | delay A rise/fall (ps) | delay B rise/fall (ps) | delay C rise/fall (ps) | "
              "delay CLK rise/fall (ps) | data edge (fJ) | CLK rise plus fall (fJ) | energy per cycle (fJ) | "
              "leakage (pW) | area (um2) | min clock period (ps) |",
              "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for row in voters:
        found, clock = row.found, row.found["clock"]
        delays = " | ".join(pair(found["arcs"][pin]) for pin in DATA_PINS)
        edge, clock_pair, cycle = energies(found)
        clock_delay = pair(found["arcs"][clock]) if clock else "-"
        clock_energy = "-" if clock_pair is None else f"{clock_pair:.2f}"
        period = "-" if row.period is None else f"{row.period:.1f}"
        lines.append(f"| {row.corner} | {row.cell} | {delays} | {clock_delay} | {edge:.2f} | {clock_energy} | "
                     f"{cycle:.2f} | {found['leakage']:.1f} | {row.area:.2f} | {period} |")
    if filters:
        lines += [""] + filter_section(filters, aside)
    return "\n".join(lines) + "\n"


def read_result(path):
    try:
        return json.loads(Path(path).read_text())
    except FileNotFoundError:
        raise ComparisonError(f"no characterisation at {path}") from None
    except json.JSONDecodeError as error:
        raise ComparisonError(f"{path} cannot be read: {error}") from None


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m wuvote.studies.comparison")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--build", default=str(ROOT / "build"))
    parser.add_argument("--periods", help="values.csv of signoff sim signoff/wuvote.toml npperiod "
                                          "(default: BUILD/signoff/wuvote.sim.npperiod/spec/values.csv)")
    parser.add_argument("--jobs", type=int, default=0)
    args = parser.parse_args(argv)
    build = Path(args.build)
    periods_path = Path(args.periods or build / "signoff" / f"wuvote.sim.{PERIOD_BENCH}" / "spec" / "values.csv")
    try:
        corners = read_corners()
        kit_sizes = sizes(kit_lef())
        studies, labels, aside = [], [], []
        for cell in args.cells:
            source = tomllib.loads((ROOT / "cells" / f"{cell}.toml").read_text())
            name = composition_of(cell, source)
            gates = [gate for gate, _, _ in COMPOSITIONS[name]["gates"]]
            width, height = sizes(build / "lef" / f"{cell}.lef")[cell]
            kit_area = sum(kit_sizes[gate][0] * kit_sizes[gate][1] for gate in gates)

            # the cell's own figures first, so a missing input fails before any simulation
            ours = {corner.name: read_result(build / "characterise" / corner.name / f"{cell}.json")
                    for corner in corners}
            found = {corner: figures(result, grid_point(result)) for corner, result in ours.items()}
            clock = dynamic_clock(next(iter(ours.values())))
            periods = {}
            if clock:
                if cell not in PERIOD_ROWS:
                    raise ComparisonError(f"{cell} is dynamic, and no specification row gives its clock period")
                if clock not in COMPOSITIONS[name]["inputs"]:
                    raise ComparisonError(f"the composition {name} has no input {clock}")
                periods = read_periods(periods_path, PERIOD_ROWS[cell], [corner.name for corner in corners])
            widths = {}
            if source.get("bench"):
                for corner in corners:
                    widths[corner.name] = (read_widths(build, corner.name, cell, "extracted", cell),
                                           read_widths(build, corner.name, f"kit_{name}", "kit composition", cell))
                limit_row, limit = width_limit(source["bench"])
                for other in set_aside(name):
                    other_widths = {corner.name: read_widths(build, corner.name, f"kit_{other}", "kit composition",
                                                             cell) for corner in corners}
                    taken_widths = {corner: kit_found for corner, (_, kit_found) in widths.items()}
                    aside.append(SetAside(other, cell, name, other_widths, taken_widths, limit_row, limit))

            target = composition_netlist(name, build)
            for corner in corners:
                folder = build / "characterise" / "comparison" / corner.name / name
                studies.append((target, corner, folder, (SLEW,), (LOAD,)))
                own_widths, kit_widths = widths.get(corner.name, (None, None))
                own = Row(corner.name, cell, found[corner.name], width * height, periods.get(corner.name),
                          PERIOD_ROWS.get(cell, "") if clock else "", own_widths)
                labels.append((own, gate_list(gates) if widths else " + ".join(gates), kit_area, clock, kit_widths))
        results = characterise(studies, args.jobs)
        rows = []
        for (own, gates, kit_area, clock, kit_widths), result in zip(labels, results):
            rows.append(own)
            rows.append(Row(own.corner, gates, figures(result, grid_point(result), clock), kit_area,
                            widths=kit_widths))
        text = markdown(rows, aside)
    except (ComparisonError, CharacteriseError, AreaError, function.FunctionError, OSError, KeyError) as error:
        print(f"comparison: {error}", file=sys.stderr)
        return 1
    (build / "doc").mkdir(parents=True, exist_ok=True)
    (build / "doc" / "comparison.md").write_text(text)
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
