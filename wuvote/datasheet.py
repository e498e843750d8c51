import argparse
import math
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from . import area, function, libparse, picture

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build"
CORNERS = ("typ_1p20V_25C", "slow_1p08V_125C")
SITE_WIDTH = 0.48
PICTURE_WIDTH = 800

# (input slew in ns, load in pF), each a point of the characterisation grid
DELAY_POINTS = ((0.05, 0.003), (0.14, 0.01), (0.38, 0.03))
ENERGY_POINT = (0.05, 0.003)

UNITS = {"time_unit": "1ns", "voltage_unit": "1V", "leakage_power_unit": "1pW"}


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
    delays: dict        # (input, output) -> [(rise ps, fall ps) at each of DELAY_POINTS]
    energy: dict        # input -> fJ
    leakage: float      # pW
    least: tuple        # (when, pW)
    greatest: tuple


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


def check_units(library):
    for attr, unit in UNITS.items():
        if library.attrs.get(attr, "").replace(" ", "") != unit:
            raise DatasheetError(f"{attr} is {library.attrs.get(attr)!r}, not {unit}")
    load_unit = [[item.strip().lower() for item in args]
                 for args in library.complex.get("capacitive_load_unit", [])]
    if load_unit != [["1", "pf"]]:
        raise DatasheetError(f"capacitive_load_unit is {load_unit}, not (1, pf)")


def read_corner(path, cell, corner, inputs, outputs):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"no Liberty file at {path}")
    try:
        library = libparse.read(path)
    except libparse.LibertyError as error:
        raise DatasheetError(str(error)) from None
    try:
        return corner_figures(library, cell, corner, inputs, outputs)
    except (DatasheetError, libparse.LibertyError, function.FunctionError) as error:
        raise DatasheetError(f"{path}: {error}") from None


def corner_figures(library, cell, corner, inputs, outputs):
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

    # delay and energy
    delays, energy = {}, {}
    for output in outputs:
        pin = group.one("pin", output)
        for name in inputs:
            if name not in function.parse(functions[output]).names:
                continue
            timing = related(pin.find("timing"), name, "timing", pin)
            delays[name, output] = [
                (lookup(timing.one("cell_rise"), library, slew, load) * 1e3,
                 lookup(timing.one("cell_fall"), library, slew, load) * 1e3)
                for slew, load in DELAY_POINTS]
    for name in inputs:
        powers = [power for output in outputs
                  for power in group.one("pin", output).find("internal_power")]
        power = related(powers, name, "internal_power", group)
        energy[name] = sum(lookup(power.one(kind), library, *ENERGY_POINT)
                           for kind in ("rise_power", "fall_power")) * 1e3

    # leakage
    states = [(state.attrs.get("when", ""), number(state, "value"))
              for state in group.find("leakage_power")]
    if not states:
        raise DatasheetError(f"{group.label()} at line {group.line} has no leakage_power state")
    return Corner(name=corner,
                  voltage=number(library, "nom_voltage"),
                  temperature=number(library, "nom_temperature"),
                  functions=functions, directions=directions, capacitance=capacitance,
                  delays=delays, energy=energy,
                  leakage=number(group, "cell_leakage_power"),
                  least=min(states, key=lambda state: state[1]),
                  greatest=max(states, key=lambda state: state[1]))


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


def listed(items):
    return items[0] if len(items) == 1 else ", ".join(items[:-1]) + " and " + items[-1]


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(row) + " |" for row in rows]
    return lines


def cell_text(text):
    return f"`{text}`".replace("|", "\\|") if text else ""


def markdown(cell, source, form_text, size, corners):
    width, height, sites = size
    names = [corner.name for corner in corners]
    labels = [label(name, names) for name in names]
    inputs, outputs = source["inputs"], source["outputs"]
    first = corners[0]
    equations = " and ".join(f"{output} = {textbook(function.parse(first.functions[output]).tree)}"
                             for output in outputs)
    drive = re.search(r"_(\d+)$", cell)
    kind = f"{form_text} gate" if form_text else "gate"
    strength = f" of drive strength X{drive[1]}" if drive else ""

    lines = [f"# {cell}", "",
             f"{cell} is a {kind}{strength} with {equations}. "
             f"The cell is {width:.2f} um wide ({sites} sites of {SITE_WIDTH:.2f} um) by "
             f"{height:.2f} um high, an area of {width * height:.2f} um2."]
    composition = source.get("kit_composition")
    if composition:
        lines[-1] += f" The nearest composition of kit cells is {listed(composition)}."
    lines += ["",
              f"![Layout of {cell}](../../build/doc/datasheets/{cell}.png)", "",
              f"The layout picture is drawn by the build from build/gds/{cell}.gds "
              "and is not committed.", ""]
    described = [f"{text} ({corner.name}, {corner.voltage:.2f} V, {corner.temperature:g} C)"
                 for text, corner in zip(labels, corners)]
    plural = "s" if len(described) > 1 else ""
    lines += [f"Figures are given at the corner{plural} {listed(described)}.", ""]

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
                        + [f"{figure:.1f}" for figure in figures])
    lines += ["## Delay", "",
              "Delays are read at three points of the characterisation grid and are never "
              "interpolated. Rise and fall refer to the output edge.", ""]
    lines += table(header, rows) + [""]

    # energy
    slew, load = ENERGY_POINT
    rows = [[name] + [f"{corner.energy[name]:.2f}" for corner in corners] for name in inputs]
    lines += ["## Energy", "",
              "The internal energy of an input is the sum of rise_power and fall_power of its "
              f"internal_power group at an input slew of {slew:g} ns and a load of {load * 1e3:g} fF. "
              "It covers one rising and one falling output edge and excludes the switching "
              "energy of the load (CV2).", ""]
    lines += table(["pin"] + [f"{text} (fJ)" for text in labels], rows) + [""]

    # leakage
    rows = [["cell_leakage_power"] + [f"{corner.leakage:.1f}" for corner in corners]]
    for text, pick in (("least state", "least"), ("greatest state", "greatest")):
        rows.append([text] + [f"{getattr(corner, pick)[1]:.1f} ({cell_text(getattr(corner, pick)[0])})"
                              for corner in corners])
    lines += ["## Leakage", "",
              "The figure cell_leakage_power is the mean over all input states. The least and "
              "greatest leakage_power states are given with their condition.", ""]
    lines += table(["leakage"] + [f"{text} (pW)" for text in labels], rows) + [""]

    lines += ["## Source", "",
              "The figures come from `python -m wuvote.characterise`, which simulates the netlist of "
              "`signoff extract` in ngspice. Delay is measured between the 50% points of input and "
              "output, and slew between the 20% and 80% points.",
              "This page is generated by `python -m wuvote.datasheet` from the Liberty files in "
              "build/lib and the LEF in build/lef and must not be edited."]
    return "\n".join(lines) + "\n"


def sheet(cell, build=BUILD, corners=CORNERS, root=ROOT):
    """The markdown datasheet of a cell, from the Liberty and LEF of a build folder."""
    build = Path(build)
    source = read_source(cell, root)
    inputs, outputs = list(source["inputs"]), list(source["outputs"])
    size = size_of(cell, build / "lef" / f"{cell}.lef")
    figures = [read_corner(liberty_path(build, corner), cell, corner, inputs, outputs)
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
    return markdown(cell, source, form(cell, source, root), size, figures)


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
    parser = argparse.ArgumentParser(prog="python -m wuvote.datasheet")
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
