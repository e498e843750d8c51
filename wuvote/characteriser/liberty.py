import argparse
import json
import math
import sys
from pathlib import Path

from . import function
from ..studies.area import AreaError, sizes
from .decks import ROOT, CharacteriseError, corner_named, read_corners
from .constraint import KINDS

TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
ENERGIES = ("rise_power", "fall_power")


class LibertyWriteError(Exception):
    pass


def library_name(corner):
    return f"wuvote_{corner}"


def figure(value):
    if value is None:
        raise LibertyWriteError("a table holds a point that was never simulated")
    if not math.isfinite(value):
        raise LibertyWriteError(f"a figure is {value}")
    return f"{value:.6g}"


def row_text(values):
    return ", ".join(figure(value) for value in values)


def table(name, template, rows, indent):
    pad = " " * indent
    lines = [f"{pad}{name} ({template}) {{", f'{pad}  values ( \\']
    for k, row in enumerate(rows):
        lines.append(f'{pad}    "{row_text(row)}"{", " if k < len(rows) - 1 else " "}\\')
    lines += [f"{pad}  );", f"{pad}}}"]
    return lines


def check_grid(results):
    if not results:
        raise LibertyWriteError("no cell to write")
    slews, loads = results[0]["slews"], results[0]["loads"]
    for result in results:
        if result["slews"] != slews or result["loads"] != loads:
            raise LibertyWriteError(f"{result['cell']} was characterised on another grid than {results[0]['cell']}")
        for arc in result["arcs"]:
            if not any(key in arc for key in TABLES):
                raise LibertyWriteError(f"{result['cell']} {arc['pin']} has no delay table")
            for key in [key for key in TABLES if key in arc] + list(ENERGIES):
                rows = arc[key]
                if len(rows) != len(slews) or any(len(row) != len(loads) for row in rows):
                    raise LibertyWriteError(f"{result['cell']} {arc['pin']} {key} is not {len(slews)} by {len(loads)}")
    return slews, loads


def clock_of(result):
    try:
        return function.precharge_clock(result.get("precharge", ""), result["inputs"])
    except function.FunctionError as error:
        raise LibertyWriteError(f"{result['cell']}: {error}") from None


def constraint_lines(result, pin):
    """Setup of a data pin's fall to the rising clock and hold of its rise to the falling clock."""
    clock = clock_of(result)
    if not clock or pin == clock:
        return []
    found = result.get("constraints", {}).get("pins", {}).get(pin)
    if not found or set(found) != {kind for kind, _, _ in KINDS}:
        raise LibertyWriteError(f"{result['cell']} has no setup and hold of {pin} to {clock}")
    lines = []
    for kind, timing_type, key in KINDS:
        lines += ["      timing () {", f'        related_pin : "{clock}";', f"        timing_type : {timing_type};"]
        lines += table(key, "constraint_template", found[kind], 8)
        lines.append("      }")
    return lines


def constraint_template(results):
    found = [result["constraints"] for result in results if result.get("constraints")]
    if not found:
        return []
    data, clock = found[0]["data_slews"], found[0]["clock_slews"]
    if any(item["data_slews"] != data or item["clock_slews"] != clock for item in found):
        raise LibertyWriteError("constraints were searched on two grids")
    return ["  lu_table_template (constraint_template) {", "    variable_1 : constrained_pin_transition;",
            "    variable_2 : related_pin_transition;",
            f'    index_1 ("{", ".join(f"{value:g}" for value in data)}");',
            f'    index_2 ("{", ".join(f"{value:g}" for value in clock)}");', "  }"]


def cell_lines(result, area):
    lines = [f"  cell ({result['cell']}) {{", f"    area : {area:.4f};"]
    states = result["leakage"]
    if not states:
        raise LibertyWriteError(f"{result['cell']} has no leakage state")
    missing = [pin for pin in result["inputs"] if pin not in result["pins"]]
    if missing:
        raise LibertyWriteError(f"{result['cell']} has no capacitance for input {missing[0]}")
    lines.append(f"    cell_leakage_power : {figure(sum(state['power'] for state in states) / len(states))};")
    for state in states:
        lines += ["    leakage_power () {", f"      value : {figure(state['power'])};",
                  f'      when : "{state["when"]}";', "    }"]
    for pin in result["inputs"]:
        found = result["pins"][pin]
        rise, fall = found["rise_capacitance"], found["fall_capacitance"]
        lines += [f"    pin ({pin}) {{", "      direction : input;",
                  f"      capacitance : {figure((rise + fall) / 2)};",
                  f"      rise_capacitance : {figure(rise)};",
                  f"      rise_capacitance_range ({figure(found['rise_range'][0])}, {figure(found['rise_range'][1])});",
                  f"      fall_capacitance : {figure(fall)};",
                  f"      fall_capacitance_range ({figure(found['fall_range'][0])}, {figure(found['fall_range'][1])});",
                  f"      max_transition : {figure(max(result['slews']))};"]
        if pin == clock_of(result):
            lines.append("      clock : true;")
        lines += constraint_lines(result, pin)
        lines.append("    }")
    for output, text in result["functions"].items():
        lines += [f"    pin ({output}) {{", "      direction : output;", f'      function : "{text}";',
                  f"      max_capacitance : {figure(max(result['loads']))};"]
        arcs = [arc for arc in result["arcs"] if arc["output"] == output]
        for arc in arcs:
            lines += ["      timing () {", f'        related_pin : "{arc["pin"]}";',
                      f"        timing_sense : {arc['sense']};", "        timing_type : combinational;"]
            for key in TABLES:
                if key in arc:
                    lines += table(key, "delay_template", arc[key], 8)
            lines.append("      }")
        for arc in arcs:
            lines += ["      internal_power () {", f'        related_pin : "{arc["pin"]}";']
            for key in ENERGIES:
                lines += table(key, "energy_template", arc[key], 8)
            lines.append("      }")
        lines.append("    }")
    lines.append("  }")
    return lines


def library(corner, results, areas):
    slews, loads = check_grid(results)
    name = library_name(corner.name)
    slew_index = ", ".join(f"{value:g}" for value in slews)
    load_index = ", ".join(f"{value:g}" for value in loads)
    lines = [f"library ({name}) {{",
             '  comment : "generated by wuvote/characteriser/liberty.py from ngspice runs of wuvote/characteriser/characterise.py '
             'on the netlists of signoff extract, do not edit";',
             "  delay_model : table_lookup;",
             '  time_unit : "1ns";', '  voltage_unit : "1V";', '  current_unit : "1uA";',
             '  pulling_resistance_unit : "1kohm";', '  leakage_power_unit : "1pW";',
             "  capacitive_load_unit (1, pf);",
             "  input_threshold_pct_rise : 50;", "  input_threshold_pct_fall : 50;",
             "  output_threshold_pct_rise : 50;", "  output_threshold_pct_fall : 50;",
             "  slew_lower_threshold_pct_rise : 20;", "  slew_lower_threshold_pct_fall : 20;",
             "  slew_upper_threshold_pct_rise : 80;", "  slew_upper_threshold_pct_fall : 80;",
             "  slew_derate_from_library : 1;",
             "  nom_process : 1;", f"  nom_temperature : {corner.temp:g};", f"  nom_voltage : {corner.vdd:g};",
             f"  operating_conditions ({corner.name}) {{", "    process : 1;",
             f"    temperature : {corner.temp:g};", f"    voltage : {corner.vdd:g};", "  }",
             f"  default_operating_conditions : {corner.name};",
             "  lu_table_template (delay_template) {", "    variable_1 : input_net_transition;",
             "    variable_2 : total_output_net_capacitance;",
             f'    index_1 ("{slew_index}");', f'    index_2 ("{load_index}");', "  }",
             "  power_lut_template (energy_template) {", "    variable_1 : input_transition_time;",
             "    variable_2 : total_output_net_capacitance;",
             f'    index_1 ("{slew_index}");', f'    index_2 ("{load_index}");', "  }"]
    lines += constraint_template(results)
    for result in results:
        if result["corner"] != corner.name:
            raise LibertyWriteError(f"{result['cell']} was characterised at {result['corner']}, not {corner.name}")
        if result["cell"] not in areas:
            raise LibertyWriteError(f"no LEF size for {result['cell']}")
        lines += cell_lines(result, areas[result["cell"]])
    lines.append("}")
    return "\n".join(lines) + "\n"


def read_result(path):
    try:
        return json.loads(Path(path).read_text())
    except FileNotFoundError:
        raise LibertyWriteError(f"no characterisation result at {path}")
    except json.JSONDecodeError as error:
        raise LibertyWriteError(f"{path} is not JSON: {error}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m wuvote.characteriser.liberty")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--corner", action="append", help="default: every corner of the specification")
    parser.add_argument("--build", default=str(ROOT / "build"))
    args = parser.parse_args(argv)
    build = Path(args.build)
    try:
        corners = [corner_named(name) for name in args.corner] if args.corner else read_corners()
        areas = {}
        for cell in args.cells:
            found = sizes(build / "lef" / f"{cell}.lef")
            if cell not in found:
                raise LibertyWriteError(f"build/lef/{cell}.lef has no MACRO {cell}")
            width, height = found[cell]
            areas[cell] = width * height
        (build / "lib").mkdir(parents=True, exist_ok=True)
        for corner in corners:
            results = [read_result(build / "characterise" / corner.name / f"{cell}.json") for cell in args.cells]
            path = build / "lib" / f"{library_name(corner.name)}.lib"
            path.write_text(library(corner, results, areas))
            print(f"wrote {path}")
    except (LibertyWriteError, CharacteriseError, AreaError, OSError) as error:
        print(f"liberty: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
