import argparse
import json
import statistics
import sys
from pathlib import Path

from ..characteriser import function, libparse
from . import kit
from .. import pending
from ..characteriser.characterise import characterise
from ..characteriser.decks import ROOT, CharacteriseError, corner_named

CELLS = ("sg13g2_inv_1", "sg13g2_nand2_1")
CORNER = "typ_1p20V_25C"
LIMIT_PCT = 10
QUANTITIES = {
    "delay": ("cell_rise", "cell_fall"),
    "transition": ("rise_transition", "fall_transition"),
    "capacitance": ("rise_capacitance", "fall_capacitance"),
    "energy": ("rise_power", "fall_power"),
    "energy_pair": ("rise_power", "fall_power"),
    "leakage": ("leakage_power",),
}
NAMES = {"energy": "energy per edge", "energy_pair": "energy, rise plus fall"}
NETLISTS = ("schematic", "extracted")


def kit_timing(cell, output, pin, kind):
    for timing in cell.one("pin", output).find(kind):
        if timing.attrs.get("related_pin") == pin and "when" not in timing.attrs:
            return timing
    raise CharacteriseError(f"{cell.args[0]} has no {kind} from {pin} to {output} without a condition")


def kit_state(cell, state, functions):
    """The kit's leakage_power group whose condition holds in this input state."""
    values = dict(state)
    for output, text in functions.items():
        values[output] = function.parse(text).evaluate(state)
    groups = cell.find("leakage_power")
    if any("when" not in group.attrs for group in groups):
        raise CharacteriseError(f"{cell.args[0]} has a leakage_power group without a condition")
    found = [group for group in groups if function.parse(group.attrs["when"]).evaluate(values)]
    if len(found) != 1:
        raise CharacteriseError(f"{cell.args[0]}: {len(found)} leakage conditions hold for {function.when(state)}")
    return float(found[0].attrs["value"])


def errors(result, library):
    """(quantity, where, ours, kit) for every compared figure of one characterised kit cell."""
    cell = library.one("cell", result["cell"])
    rows = []
    count = len(result["slews"]), len(result["loads"])
    for arc in result["arcs"]:
        timing = kit_timing(cell, arc["output"], arc["pin"], "timing")
        power = kit_timing(cell, arc["output"], arc["pin"], "internal_power")
        for quantity in ("delay", "transition", "energy"):
            for key in QUANTITIES[quantity]:
                source = power if quantity == "energy" else timing
                slews, loads, values = source.one(key).table(library)
                if [round(value, 6) for value in slews[:count[0]]] != [round(value, 6) for value in result["slews"]] \
                        or [round(value, 6) for value in loads[:count[1]]] != [round(value, 6) for value in result["loads"]]:
                    raise CharacteriseError(f"{result['cell']} {key} is not on the kit's grid")
                for i in range(count[0]):
                    for j in range(count[1]):
                        where = f"{arc['pin']} {key} at {result['slews'][i]:g} ns, {result['loads'][j] * 1000:g} fF"
                        rows.append((quantity, where, arc[key][i][j], values[i][j]))
        rise = power.one("rise_power").table(library)[2]
        fall = power.one("fall_power").table(library)[2]
        for i in range(count[0]):
            for j in range(count[1]):
                where = f"{arc['pin']} at {result['slews'][i]:g} ns, {result['loads'][j] * 1000:g} fF"
                rows.append(("energy_pair", where, arc["rise_power"][i][j] + arc["fall_power"][i][j],
                             rise[i][j] + fall[i][j]))
    for pin, found in result["pins"].items():
        group = cell.one("pin", pin)
        for key in QUANTITIES["capacitance"]:
            rows.append(("capacitance", f"{pin} {key}", found[key], float(group.attrs[key])))
    for state in result["leakage"]:
        rows.append(("leakage", f"leakage {state['when']}", state["power"],
                     kit_state(cell, state["state"], result["functions"])))
    return rows


def summary(rows):
    """Median and worst error in percent per quantity, from (quantity, where, ours, kit) rows."""
    table = {}
    for quantity in QUANTITIES:
        if any(theirs == 0 for kind, _, _, theirs in rows if kind == quantity):
            raise CharacteriseError(f"a kit figure of {quantity} is zero")
        found = [(100 * (ours / theirs - 1), where) for kind, where, ours, theirs in rows if kind == quantity]
        if not found:
            continue
        worst = max(found, key=lambda item: (abs(item[0]), item[1]))
        table[quantity] = {"points": len(found),
                           "median": statistics.median(error for error, _ in found),
                           "median_abs": statistics.median(abs(error) for error, _ in found),
                           "worst": worst[0], "worst_at": worst[1]}
    return table


def pending_misses(path):
    prefix = "characteriser_"
    return {name[len(prefix):] for name in pending.misses(path, [prefix])}


def markdown(tables, slews, loads):
    lines = ["# Characteriser check against the kit",
             "",
             "Generated by `python -m wuvote.studies.kitcheck` (`make studies`), which CI runs on every landing; do not edit.",
             "",
             f"The kit's sg13g2_inv_1 and sg13g2_nand2_1 were characterised by `wuvote/characteriser/characterise.py` at {CORNER}",
             f"on the first five slews ({slews[0]:g} to {slews[-1]:g} ns) and loads ({loads[0] * 1000:g} to "
             f"{loads[-1] * 1000:g} fF) of the kit's own tables, and each figure is compared with the kit's typical",
             "Liberty at the same point. The error is ours over the kit's, less one. The kit's Liberty follows its",
             "schematic netlist (`sg13g2_stdcell.spice`, full diffusion areas, no wiring), so the schematic rows judge the",
             "characteriser. The extracted rows use the netlist of `signoff extract`, as every wuvote cell does, and show",
             "the share of the extraction.",
             "",
             f"A quantity whose median magnitude of error on the schematic netlist exceeds {LIMIT_PCT}% is a miss,",
             "listed in `signoff/pending` as `library:miss:characteriser_QUANTITY` with its reason.",
             "",
             "| quantity | netlist | points | median error (%) | median of magnitude (%) | worst error (%) | worst at | verdict |",
             "|---|---|---|---|---|---|---|---|"]
    for quantity in QUANTITIES:
        for netlist in NETLISTS:
            row = tables[netlist].get(quantity)
            if row is None:
                continue
            verdict = ("within" if row["median_abs"] <= LIMIT_PCT else "miss") if netlist == "schematic" else "shown"
            lines.append(f"| {NAMES.get(quantity, quantity)} | {netlist} | {row['points']} | {row['median']:+.1f} | {row['median_abs']:.1f} | "
                         f"{row['worst']:+.1f} | {row['worst_at']} | {verdict} |")
    return "\n".join(lines) + "\n"


def misses(tables):
    return {quantity for quantity, row in tables["schematic"].items() if row["median_abs"] > LIMIT_PCT}


def run(build, jobs):
    corner = corner_named(CORNER)
    library = kit.read(CORNER)
    studies, labels = [], []
    for netlist in NETLISTS:
        for cell in CELLS:
            path = kit.schematic() if netlist == "schematic" else kit.extracted(cell, build)
            slews, loads = kit.grid(library, cell)
            studies.append((kit.target(library, cell, path), corner,
                            build / "characterise" / "kitcheck" / netlist / cell, slews, loads))
            labels.append(netlist)
    rows = {netlist: [] for netlist in NETLISTS}
    for netlist, result in zip(labels, characterise(studies, jobs)):
        rows[netlist].extend(errors(result, library))
    tables = {netlist: summary(rows[netlist]) for netlist in NETLISTS}
    return tables, studies[0][3], studies[0][4]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m wuvote.studies.kitcheck")
    parser.add_argument("--build", default=str(ROOT / "build"))
    parser.add_argument("--jobs", type=int, default=0)
    parser.add_argument("--pending", default=str(ROOT / "signoff" / "pending"))
    args = parser.parse_args(argv)
    build = Path(args.build)
    try:
        listed = pending_misses(args.pending)
        tables, slews, loads = run(build, args.jobs)
    except (pending.PendingError, CharacteriseError, libparse.LibertyError, function.FunctionError) as error:
        print(f"kitcheck: {error}", file=sys.stderr)
        return 1
    (build / "doc").mkdir(parents=True, exist_ok=True)
    (build / "doc" / "characteriser_check.md").write_text(markdown(tables, slews, loads))
    (build / "doc" / "characteriser_check.json").write_text(json.dumps(tables, indent=1) + "\n")
    found = misses(tables)
    print(markdown(tables, slews, loads), end="")
    if found != listed:
        for quantity in sorted(found - listed):
            print(f"kitcheck: {quantity} is over {LIMIT_PCT}% on the schematic netlist, and {args.pending} does not "
                  f"list library:miss:characteriser_{quantity}", file=sys.stderr)
        for quantity in sorted(listed - found):
            state = f"is within {LIMIT_PCT}% now" if quantity in QUANTITIES else "is no quantity of the check"
            print(f"kitcheck: {args.pending} lists library:miss:characteriser_{quantity}, which {state}, "
                  "so the row must go", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
