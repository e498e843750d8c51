"""Retention bench of wv_majnp_1, run by signoff once per corner: every code held in evaluate, the
single-input sequences of npsequence.sp, and the published setup of each data pin held through a long evaluate."""

import os
import sys
from pathlib import Path

from filtbench import BenchError, compose, simulate
from npreduce import ReduceError, retention, sequences, setups

BENCHES = Path(__file__).resolve().parent
ROOT = BENCHES.parent
sys.path.insert(0, str(ROOT))
from wuvote.characteriser import libparse  # noqa: E402
from wuvote.characteriser.characterise import own_target  # noqa: E402
from wuvote.characteriser.constraint import (CODE_POINT, CLOCK_SLEWS, DATA_SLEWS, FINE_STEP_NS, LOAD_PF,  # noqa: E402
                                             MAX_STEP_NS, TRAN_OPTIONS, fine_steps, searches,
                                             vector, waves)
from wuvote.characteriser.decks import CharacteriseError, corner_named, kit_folder, node_map, number  # noqa: E402
from wuvote.studies.datasheet import DatasheetError, constraints  # noqa: E402

CELL = "wv_majnp_1"
SETUP_WINDOW_NS = 200


def kit_cells():
    try:
        return kit_folder("libs.ref", "sg13g2_stdcell", "spice", "sg13g2_stdcell.spice")
    except CharacteriseError as error:
        raise BenchError(str(error)) from None


def published_setup(library_path, pin, clock):
    """The setup of a data pin at the grid point where the search tries every preceding code, in ns."""
    try:
        library = libparse.read(library_path)
        (cell,) = [group for group in library.find("cell") if group.args == [CELL]] or [None]
        if cell is None:
            raise BenchError(f"{library_path} has no cell {CELL}")
        data, clocks, rows = constraints(cell.one("pin", pin), clock, library)["setup"]
    except (OSError, libparse.LibertyError, DatasheetError) as error:
        raise BenchError(f"{library_path}: {error}") from None
    i, j = CODE_POINT
    if i >= len(data) or j >= len(clocks) or (data[i], clocks[j]) != (DATA_SLEWS[i], CLOCK_SLEWS[j]):
        raise BenchError(f"{library_path}: the setup of {pin} has no point at data {DATA_SLEWS[i]:g} ns "
                         f"and clock {CLOCK_SLEWS[j]:g} ns")
    return rows[i][j] / 1000


def setup_deck(target, corner, library_path, includes):
    """One run per pin, side state and preceding code, each with its data edge at the published setup."""
    lines = [f"npsetup: {CELL} with each data input falling at its published setup, {corner.name}"]
    lines += [f".include '{Path(path).resolve()}'" for path in includes]
    lines += [f".options {TRAN_OPTIONS}", f"vdd vdd 0 {number(corner.vdd)}", "vss vss 0 0",
              "vclk clk 0 pwl(0 0 1n 0)", "vsteps steps 0 pwl(0 0 1n 0)", "rsteps steps 0 1meg"]
    inputs = {target.clock: "clk"}
    for pin in target.inputs:
        if pin != target.clock:
            lines.append(f"v{pin.lower()} in_{pin.lower()} 0 pwl(0 0 1n 0)")
            inputs[pin] = f"in_{pin.lower()}"
    (output,) = target.outputs
    lines.append(f"x1 {' '.join(node_map(target, '', inputs, {output: 'out'}))} {target.name}")
    lines += [f"cload out 0 {number(LOAD_PF * 1000)}f", ".control", "save v(out) v(clk) v(vdd)"]
    labels, half = [], number(corner.vdd / 2)
    for search in [search for search in searches(target, corner) if search.kind == "setup"]:
        offset = published_setup(library_path, search.pin, target.clock)
        for k in range(len(search.states)):
            for code in search.codes():
                lane = (k, *CODE_POINT, code)
                clock_wave, input_waves, critical, (begin, watch) = waves(search, lane, offset)
                lines.append(f"alter @vclk[pwl] = {vector(clock_wave)}")
                for pin, wave in input_waves.items():
                    lines.append(f"alter @v{pin.lower()}[pwl] = {vector(wave)}")
                lines.append(f"alter @vsteps[pwl] = {vector(fine_steps(critical))}")
                stop = begin + SETUP_WINDOW_NS
                lines += [f"tran 1p {number(stop + 0.05)}n 0 {number(MAX_STEP_NS * 1000)}p"]
                lines += ["echo \"npbench begin\"", f"meas tran supply find v(vdd) at={number(FINE_STEP_NS)}n",
                          f"echo \"copy = {len(labels)}\"",
                          f"meas tran clock_rise when v(clk)={half} rise=2",
                          f"meas tran y_settled find v(out) at={number(watch)}n",
                          f"meas tran lost when v(out)={half} rise=1 td={number(begin)}n",
                          f"meas tran y_end find v(out) at={number(stop)}n",
                          "echo \"npbench end\"", "destroy all"]
                labels.append(f"{search.describe(lane)}, setup {offset * 1000:.1f} ps")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", labels


def main(argv):
    if len(argv) != 1:
        print("usage: npretention.py", file=sys.stderr)
        return 2
    try:
        header, netlist, folder = (Path(os.environ[name]) for name in
                                   ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))
        corner_name = os.environ["SIGNOFF_CORNER"]
    except KeyError as error:
        print(f"npretention.py: {error.args[0]} is not set; signoff runs this bench", file=sys.stderr)
        return 2
    try:
        corner = corner_named(corner_name)
        target = own_target(CELL, root=ROOT, netlist=netlist)
        quiet = retention(simulate(compose("npretention.sp", [header, netlist]), folder / "quiet"))
        sequence = sequences(simulate(compose("npsequence.sp", [header, kit_cells(), netlist]), folder / "sequence"))
        text, labels = setup_deck(target, corner, ROOT / "lib" / f"wuvote_{corner.name}.lib", [header, netlist])
        setup = setups(simulate(text, folder / "setup"), labels, SETUP_WINDOW_NS)
    except (BenchError, ReduceError, CharacteriseError) as error:
        print(f"npretention.py: {error}", file=sys.stderr)
        return 1
    print("\n".join([quiet, sequence, setup]))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
