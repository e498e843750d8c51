import argparse
import json
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from . import function
from .constraint import characterise_constraints
from .decks import (HIGH, LOADS, LOW, ROOT, SLEWS, CharacteriseError, Deck, Tokens, corner_named, crossing, header,
                    node_map, number, ramp_ns, read_corners, run_all, side_nodes, subckt_ports)

START_NS = 0.5
SETTLE_NS = 8.0
QUIET_NS = 0.2
CLOCK_SETTLE_NS = 1.0
# a 10 ps step limit read output edges of 12 to 16 ps (20% to 80%) up to 17% slow against 0.5 ps,
# and 2 ps keeps every delay and slew within 1% (doc/budget.md)
STEP_LIMIT_PS = 2


@dataclass
class Target:
    """A cell as it is simulated: its netlist, its ports and the function of each output."""
    name: str
    netlist: Path
    ports: list
    inputs: list
    functions: dict
    precharge: str = ""

    @property
    def outputs(self):
        return list(self.functions)

    @property
    def clock(self):
        """The clock of a dynamic cell, precharged while it is low; "" for a static cell."""
        try:
            return function.precharge_clock(self.precharge, self.inputs)
        except function.FunctionError as error:
            raise CharacteriseError(f"{self.name}: {error}") from None


def own_target(cell, root=ROOT, netlist=None):
    try:
        source = tomllib.loads((root / "cells" / f"{cell}.toml").read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CharacteriseError(f"cannot read cells/{cell}.toml: {error}")
    netlist = Path(netlist) if netlist else root / "build" / "extracted" / f"{cell}.spice"
    outputs = source["outputs"]
    if len(outputs) != 1:
        raise CharacteriseError(f"{cell}: one output is characterised so far, and the source gives {len(outputs)}")
    return Target(cell, netlist, subckt_ports(netlist, cell), list(source["inputs"]),
                  {outputs[0]: source["function"]}, source.get("precharge", ""))


def arc_events(target, pin, state):
    """Each output that pin moves in this side state, with its level for pin at 0 and at 1."""
    events = {}
    for output, text in target.functions.items():
        parsed = function.parse(text)
        low = parsed.evaluate({**state, pin: 0})
        high = parsed.evaluate({**state, pin: 1})
        if low != high:
            events[output] = (low, high)
    return events


def copy_lines(target, copy, vdd, edges, inputs, load):
    """One copy of a table: its own supplies, its input rising and falling again, and its loads."""
    rise_at, fall_at, ramp = edges
    outputs = {output: f"out{copy}_{output}" for output in target.outputs}
    lines = [f"vdd{copy} vdd{copy} 0 {number(vdd)}", f"vss{copy} vss{copy} 0 0",
             f"vin{copy} in{copy} 0 pwl(0 0 {number(rise_at)}n 0 {number(rise_at + ramp)}n {number(vdd)} "
             f"{number(fall_at)}n {number(vdd)} {number(fall_at + ramp)}n 0)",
             f"x{copy} {' '.join(node_map(target, copy, inputs, outputs))} {target.name}"]
    lines += [f"c{copy}_{output} out{copy}_{output} 0 {number(load * 1000)}f" for output in target.outputs]
    return lines


def table_deck(target, corner, pin, state, slews=SLEWS, loads=LOADS):
    events = arc_events(target, pin, state)
    if not events:
        raise CharacteriseError(f"{target.name}: {pin} moves no output with {function.when(state) or 'no side inputs'}")
    if len(events) > 1:
        raise CharacteriseError(f"{target.name}: {pin} moves {len(events)} outputs at once, "
                                "and energy is split between outputs nowhere yet")
    vdd = corner.vdd
    window = ramp_ns(max(slews)) + SETTLE_NS
    rise_at, fall_at = START_NS, START_NS + window
    stop = fall_at + window
    label = function.when(state) or "alone"
    lines = [f"* {target.name} {pin} with {label}, {corner.name}"]
    lines += header(corner, target)
    lines += [f"vhi hi 0 {number(vdd)}"]
    measures = []
    copies = []
    for i, slew in enumerate(slews):
        for j, load in enumerate(loads):
            copy = f"_{i}_{j}"
            ramp = ramp_ns(slew)
            lines += copy_lines(target, copy, vdd, (rise_at, fall_at, ramp), {**side_nodes(state), pin: f"in{copy}"},
                                load)
            for edge, start in (("r", rise_at), ("f", fall_at)):
                end = start + window
                for output in events:
                    node = f"v(out{copy}_{output})"
                    for share, tag in ((0.5, "m"), (LOW, "l"), (HIGH, "h")):
                        name = f"t{tag}{edge}{copy}"
                        lines.append(f".meas tran {name} when {node}={number(share * vdd)} cross=1 td={number(start)}n")
                        measures.append(name)
                    lines.append(f".meas tran v{edge}{copy} find {node} at={number(end - 0.01)}n")
                lines.append(f".meas tran e{edge}{copy} integ i(vdd{copy}) from={number(start)}n to={number(end)}n")
                lines.append(f".meas tran g{edge}{copy} integ i(vss{copy}) from={number(start)}n to={number(end)}n")
                # input charge is taken over the input's own ramp, as the driver sees it
                lines.append(f".meas tran q{edge}{copy} integ i(vin{copy}) from={number(start)}n to={number(start + ramp)}n")
                lines.append(f".meas tran s{edge}{copy} avg i(vdd{copy}) from={number(start - QUIET_NS)}n to={number(start)}n")
                measures += [f"v{edge}{copy}", f"e{edge}{copy}", f"g{edge}{copy}", f"q{edge}{copy}", f"s{edge}{copy}"]
            lines.append(f".meas tran s{copy} avg i(vdd{copy}) from={number(stop - QUIET_NS)}n to={number(stop)}n")
            measures.append(f"s{copy}")
            copies.append((i, j, copy))
    lines += [transient(stop), ".end"]
    plan = {"pin": pin, "state": state, "events": events, "rise_at": rise_at, "fall_at": fall_at,
            "window": window, "slews": list(slews), "loads": list(loads), "copies": copies, "vdd": vdd}
    return Deck(f"{pin}_{label.replace('&', '_').replace('!', 'n')}", "\n".join(lines) + "\n", measures, plan)


def transient(stop):
    return f".tran 1p {number(stop)}n 0 {number(STEP_LIMIT_PS)}p"


def clock_ramp_ns():
    return ramp_ns(SLEWS[0])


def evaluate_deck(target, corner, pin, state, slews=SLEWS, loads=LOADS):
    """A data input of a dynamic cell rising during evaluate, and falling again during the next precharge."""
    clock = target.clock
    if state.get(clock) != 1:
        raise CharacteriseError(f"{target.name}: {pin} is timed during evaluate, with {clock} high")
    events = arc_events(target, pin, state)
    if len(events) != 1 or list(events.values())[0] != (0, 1):
        raise CharacteriseError(f"{target.name}: {pin} rising during evaluate must raise exactly one output")
    vdd = corner.vdd
    edge = clock_ramp_ns()
    window = ramp_ns(max(slews)) + SETTLE_NS
    clock_rise = START_NS
    rise_at = clock_rise + edge + CLOCK_SETTLE_NS
    clock_fall = rise_at + window
    fall_at = clock_fall + edge + CLOCK_SETTLE_NS
    stop = fall_at + window
    sides = {name: level for name, level in state.items() if name != clock}
    label = function.when(sides) or "alone"
    lines = [f"* {target.name} {pin} with {label} during evaluate, {corner.name}"]
    lines += header(corner, target)
    lines += [f"vhi hi 0 {number(vdd)}",
              f"vclk clk 0 pwl(0 0 {number(clock_rise)}n 0 {number(clock_rise + edge)}n {number(vdd)} "
              f"{number(clock_fall)}n {number(vdd)} {number(clock_fall + edge)}n 0)"]
    ((output, _),) = events.items()
    measures, copies = [], []
    for i, slew in enumerate(slews):
        for j, load in enumerate(loads):
            copy = f"_{i}_{j}"
            ramp = ramp_ns(slew)
            lines += copy_lines(target, copy, vdd, (rise_at, fall_at, ramp),
                                {**side_nodes(sides), clock: "clk", pin: f"in{copy}"}, load)
            node = f"v(out{copy}_{output})"
            for share, tag in ((0.5, "m"), (LOW, "l"), (HIGH, "h")):
                name = f"t{tag}r{copy}"
                lines.append(f".meas tran {name} when {node}={number(share * vdd)} cross=1 td={number(rise_at)}n")
                measures.append(name)
            for edge_name, start in (("r", rise_at), ("f", fall_at)):
                end = start + window
                lines.append(f".meas tran v{edge_name}{copy} find {node} at={number(end - 0.01)}n")
                lines.append(f".meas tran e{edge_name}{copy} integ i(vdd{copy}) from={number(start)}n to={number(end)}n")
                lines.append(f".meas tran q{edge_name}{copy} integ i(vin{copy}) from={number(start)}n "
                             f"to={number(start + ramp)}n")
                lines.append(f".meas tran s{edge_name}{copy} avg i(vdd{copy}) from={number(start - QUIET_NS)}n "
                             f"to={number(start)}n")
                measures += [f"v{edge_name}{copy}", f"e{edge_name}{copy}", f"q{edge_name}{copy}", f"s{edge_name}{copy}"]
            copies.append((i, j, copy))
    lines += [transient(stop), ".end"]
    plan = {"kind": "evaluate", "pin": pin, "state": state, "events": events, "rise_at": rise_at,
            "fall_at": fall_at, "window": window, "slews": list(slews), "loads": list(loads), "copies": copies,
            "vdd": vdd}
    name = f"{pin}_{label.replace('&', '_').replace('!', 'n')}_evaluate"
    return Deck(name, "\n".join(lines) + "\n", measures, plan)


def reduce_evaluate(deck, values):
    """Delay, transition and energy of the output rising during evaluate; the input's fall in the
    next precharge moves no output and gives only its charge and energy."""
    plan = deck.plan
    vdd = plan["vdd"]
    ((output, _),) = plan["events"].items()
    slews, loads = plan["slews"], plan["loads"]
    shape = (len(slews), len(loads))
    tables = {key: empty(shape) for key in ("cell_rise", "rise_transition", "rise_power", "fall_power",
                                            "rise_charge", "fall_charge")}
    for i, j, copy in plan["copies"]:
        start, end = plan["rise_at"], plan["rise_at"] + plan["window"]
        for edge, level in (("r", 1), ("f", 0)):
            settled = values[f"v{edge}{copy}"]
            if abs(settled - level * vdd) > 0.1 * vdd:
                raise CharacteriseError(f"{deck.name}: output {output} of copy {copy} ends at {settled:.3f} V "
                                        f"after the {'rising' if edge == 'r' else 'falling'} input, "
                                        f"not at {level * vdd:g} V")
        middle = crossing(values, f"tmr{copy}", start, end)
        low = crossing(values, f"tlr{copy}", start, end)
        high = crossing(values, f"thr{copy}", start, end)
        if high - low <= 0:
            raise CharacteriseError(f"{deck.name}: copy {copy} crosses 20% and 80% in the wrong order")
        tables["cell_rise"][i][j] = middle - (start + ramp_ns(slews[i]) / 2)
        tables["rise_transition"][i][j] = high - low
        # the load is charged from VDD on the rising output, so its CV2 comes off that edge
        for edge, sense, load_share in (("r", "rise", 1.0), ("f", "fall", 0.0)):
            supplied = -values[f"e{edge}{copy}"] + values[f"s{edge}{copy}"] * plan["window"] * 1e-9
            tables[f"{sense}_power"][i][j] = vdd * supplied * 1e12 - load_share * loads[j] * vdd * vdd
        tables["rise_charge"][i][j] = -values[f"qr{copy}"] * 1e12
        tables["fall_charge"][i][j] = values[f"qf{copy}"] * 1e12
    return output, tables


def leakage_deck(target, corner):
    vdd = corner.vdd
    lines = [f"* {target.name} leakage, {corner.name}"]
    lines += header(corner, target)
    # leakage currents are some 100 pA, so the default abstol of 1 pA is too coarse
    lines += [".options abstol=1e-15"]
    # a dynamic cell reaches its evaluate states from precharge, and the clock edge kicks its floating nodes
    # past the rails; they settle by leakage over about a microsecond, and the supply current is negative
    # until then
    window, step = ((1900, 2000), 1) if target.clock else ((1, 2), 0.01)
    measures, states = [], []
    for index in range(2 ** len(target.inputs)):
        state = {pin: (index >> (len(target.inputs) - 1 - k)) & 1 for k, pin in enumerate(target.inputs)}
        copy = f"_{index}"
        outputs = {output: f"out{copy}_{output}" for output in target.outputs}
        inputs = {pin: (f"hi{copy}" if level else "0") for pin, level in state.items()}
        lines.append(f"vdd{copy} vdd{copy} 0 {number(vdd)}")
        lines.append(f"vss{copy} vss{copy} 0 0")
        lines.append(f"vhi{copy} hi{copy} 0 {number(vdd)}")
        measured = [f"s{copy}", f"h{copy}"]
        if target.clock and state[target.clock]:
            edge = clock_ramp_ns()
            inputs[target.clock] = f"clk{copy}"
            lines.append(f"vclk{copy} clk{copy} 0 pwl(0 0 0.2n 0 {number(0.2 + edge)}n {number(vdd)})")
            lines.append(f".meas tran c{copy} avg i(vclk{copy}) from={window[0]}n to={window[1]}n")
            measured.append(f"c{copy}")
        lines.append(f"x{copy} {' '.join(node_map(target, copy, inputs, outputs))} {target.name}")
        lines.append(f".meas tran s{copy} avg i(vdd{copy}) from={window[0]}n to={window[1]}n")
        lines.append(f".meas tran h{copy} avg i(vhi{copy}) from={window[0]}n to={window[1]}n")
        measures += measured
        states.append(state)
    lines += [f".tran {number(step)}n {window[1]}n", ".end"]
    return Deck("leakage", "\n".join(lines) + "\n", measures, {"states": states, "vdd": vdd})


def reduce_table(deck, values):
    """Delay, transition, energy and input charge of each copy, per output edge."""
    plan = deck.plan
    vdd = plan["vdd"]
    ((output, (before, after)),) = plan["events"].items()
    slews, loads = plan["slews"], plan["loads"]
    shape = (len(slews), len(loads))
    tables = {key: empty(shape) for key in ("cell_rise", "cell_fall", "rise_transition", "fall_transition",
                                            "rise_power", "fall_power", "rise_charge", "fall_charge")}
    for i, j, copy in plan["copies"]:
        # supply current at rest before the rising input, before the falling input and at the end
        rest = {"r": -values[f"sr{copy}"], "f": -values[f"sf{copy}"], "end": -values[f"s{copy}"]}
        edges = (("r", plan["rise_at"], after, "f"), ("f", plan["fall_at"], before, "end"))
        for edge, start, level, after_edge in edges:
            end = start + plan["window"]
            settled = values[f"v{edge}{copy}"]
            if abs(settled - level * vdd) > 0.1 * vdd:
                raise CharacteriseError(f"{deck.name}: output {output} of copy {copy} ends at {settled:.3f} V "
                                        f"after the {'rising' if edge == 'r' else 'falling'} input, not at {level * vdd:g} V")
            middle = crossing(values, f"tm{edge}{copy}", start, end)
            low = crossing(values, f"tl{edge}{copy}", start, end)
            high = crossing(values, f"th{edge}{copy}", start, end)
            delay = middle - (start + ramp_ns(slews[i]) / 2)
            rising = level == 1
            transition = high - low if rising else low - high
            if transition <= 0:
                raise CharacteriseError(f"{deck.name}: copy {copy} crosses 20% and 80% in the wrong order")
            # half the charge from VDD and half into VSS, less half the load's CV2, on both edges:
            # the pair sums to the cycle's supply energy less CV2, however the edges share it
            quiet = (rest[edge] + rest[after_edge]) / 2
            supplied = (-values[f"e{edge}{copy}"] + values[f"g{edge}{copy}"]) / 2 - quiet * plan["window"] * 1e-9
            energy = vdd * supplied * 1e12 - loads[j] * vdd * vdd / 2
            charge = -values[f"q{edge}{copy}"] if edge == "r" else values[f"q{edge}{copy}"]
            sense = "rise" if rising else "fall"
            tables[f"cell_{sense}"][i][j] = delay
            tables[f"{sense}_transition"][i][j] = transition
            tables[f"{sense}_power"][i][j] = energy
            tables[f"{'rise' if edge == 'r' else 'fall'}_charge"][i][j] = charge * 1e12
    return output, tables


def empty(shape):
    return [[None] * shape[1] for _ in range(shape[0])]


def worst(tables):
    """Pointwise greatest of equal-shaped tables: the slowest side state at each grid point."""
    if not tables:
        raise CharacteriseError("no table to take the worst of")
    return [[max(table[i][j] for table in tables) for j in range(len(tables[0][0]))]
            for i in range(len(tables[0]))]


def mean(tables):
    return [[sum(table[i][j] for table in tables) / len(tables) for j in range(len(tables[0][0]))]
            for i in range(len(tables[0]))]


def plan_runs(target, corner, slews=SLEWS, loads=LOADS):
    decks = []
    for pin in target.inputs:
        others = [name for name in target.inputs if name != pin]
        states = []
        for output, text in target.functions.items():
            for state in function.sensitising(function.parse(text), pin, target.inputs):
                if state not in states:
                    states.append(state)
        if not states:
            raise CharacteriseError(f"{target.name}: input {pin} moves no output")
        for state in states:
            sides = {name: state[name] for name in others}
            if target.clock and pin != target.clock:
                decks.append(evaluate_deck(target, corner, pin, sides, slews, loads))
            else:
                decks.append(table_deck(target, corner, pin, sides, slews, loads))
    decks.append(leakage_deck(target, corner))
    return decks


def collect(target, corner, decks, results, slews=SLEWS, loads=LOADS):
    arcs, charges = {}, {}
    leakage = None
    for deck, values in zip(decks, results):
        if deck.name == "leakage":
            # inputs held high feed gate leakage too, so their power counts
            leakage = [{"when": function.when(state), "state": state,
                        "power": -(values[f"s_{index}"] + values[f"h_{index}"] + values.get(f"c_{index}", 0.0))
                        * corner.vdd * 1e12}
                       for index, state in enumerate(deck.plan["states"])]
            continue
        if deck.plan.get("kind") == "evaluate":
            output, tables = reduce_evaluate(deck, values)
        else:
            output, tables = reduce_table(deck, values)
        pin = deck.plan["pin"]
        arcs.setdefault((pin, output), []).append(tables)
        charges.setdefault(pin, []).append(tables)
    if leakage is None:
        raise CharacteriseError(f"{target.name}: no leakage run")
    result = {"cell": target.name, "corner": corner.name, "vdd": corner.vdd, "temp": corner.temp,
              "netlist": str(target.netlist), "slews": list(slews), "loads": list(loads),
              "inputs": target.inputs, "functions": target.functions, "precharge": target.precharge,
              "arcs": [], "pins": {}, "leakage": leakage}
    for (pin, output), found in arcs.items():
        parsed = function.parse(target.functions[output])
        arc = {"pin": pin, "output": output, "sense": function.unateness(parsed, pin, target.inputs),
               "states": len(found)}
        for key in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
            if key in found[0]:
                arc[key] = worst([tables[key] for tables in found])
        for key in ("rise_power", "fall_power"):
            arc[key] = mean([tables[key] for tables in found])
        result["arcs"].append(arc)
    for pin, found in charges.items():
        rise = [value for tables in found for row in tables["rise_charge"] for value in row]
        fall = [value for tables in found for row in tables["fall_charge"] for value in row]
        if min(rise + fall) <= 0:
            raise CharacteriseError(f"{target.name}: input {pin} draws no charge on an edge")
        result["pins"][pin] = {"rise_capacitance": sum(rise) / len(rise) / corner.vdd,
                               "fall_capacitance": sum(fall) / len(fall) / corner.vdd,
                               "rise_range": [min(rise) / corner.vdd, max(rise) / corner.vdd],
                               "fall_range": [min(fall) / corner.vdd, max(fall) / corner.vdd]}
    return result


def characterise(studies, jobs=0):
    """Characterise (target, corner, folder, slews, loads) studies together on one pool."""
    plans = [(study, plan_runs(*study[:2], *study[3:])) for study in studies]
    runs = [(deck, study[2] / deck.name) for study, decks in plans for deck in decks]
    values = iter(run_all(runs, jobs))
    results = []
    for (target, corner, folder, slews, loads), decks in plans:
        found = [next(values) for _ in decks]
        results.append(collect(target, corner, decks, found, slews, loads))
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m wuvote.characteriser.characterise")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--corner", action="append", help="default: every corner of the specification")
    parser.add_argument("--jobs", type=int, default=0,
                        help="ngspice runs at once (default: make's jobserver, or every core this process may use)")
    parser.add_argument("--out", default=str(ROOT / "build"))
    args = parser.parse_args(argv)
    out = Path(args.out)
    jobs = args.jobs
    tokens = Tokens(jobs)
    print(f"characterise: {tokens.describe()}")
    tokens.close()
    try:
        corners = [corner_named(name) for name in args.corner] if args.corner else read_corners()
        studies = [(own_target(cell, netlist=out / "extracted" / f"{cell}.spice"), corner,
                    out / "characterise" / corner.name / cell, SLEWS, LOADS)
                   for corner in corners for cell in args.cells]
        results = characterise(studies, jobs)
        dynamic = [(target, corner, folder) for target, corner, folder, _, _ in studies if target.clock]
        if dynamic:
            found = {(item["cell"], item["corner"]): item for item in characterise_constraints(dynamic, jobs)}
            for result in results:
                if (result["cell"], result["corner"]) in found:
                    result["constraints"] = found[(result["cell"], result["corner"])]
        for result in results:
            path = out / "characterise" / result["corner"] / f"{result['cell']}.json"
            path.write_text(json.dumps(result, indent=1) + "\n")
            print(f"{result['cell']} at {result['corner']}: {len(result['arcs'])} arcs")
    except (CharacteriseError, function.FunctionError) as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
