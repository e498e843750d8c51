# wuvote

wuvote is a library of radiation-tolerant voter cells for the IHP SG13G2 open PDK at 1.2 V. The
2-of-3 majority (the carry of a full adder, AB + BC + CA) is drawn in several topologies, each cell
is generated from a hand-written CDL by the project's own placer (CP-SAT), router (z3) and drawer
(klayout.db), and every landing is judged by the machine's `signoff` command.

## Set-up

Two commands do all set-up on a fresh machine, from the root of a clone:

    make library     # builds and characterises every cell, then runs signoff run signoff/wuvote.toml
    make test        # runs the tests (pytest)

Both create `build/venv` on first use and install `requirements.txt` into it. `.ci/run` does the
same as CI, prints the elapsed time of each stage and ends by printing `signoff/pending`.

## Tools the project needs

| tool | use |
|---|---|
| `signoff` | the project's sign-off; only a run whose last line is `SIGNOFF PASS` is signed off |
| IHP SG13G2 PDK under `$PDK_ROOT` (`ihp-sg13g2`) | kit cells, DRC and LVS decks, device models |
| KLayout, Magic, Netgen, ngspice | run by `signoff` |
| Python 3.11 or newer, GNU make | the generator and the tests |

Python packages: klayout, ortools, z3-solver, networkx, numpy, pytest and pytest-xdist, pinned in
`requirements.txt`.

## Flow

| step | command | output |
|---|---|---|
| template | `make template` | `template/sg13g2.json` (generated, committed) |
| place, route, draw | `python -m wuvote.generator.build CELL` | `build/gds/CELL.gds`, `build/lef/CELL.lef`, `build/place/status.txt` |
| connectivity | run by the build | `build/connect/CELL.txt` |
| probes | `make probes` | the generator's probe cells in `build/probes/`, then `signoff run signoff/probes.toml --only drc,lvs` |
| area | `python -m wuvote.studies.area CELL` | `build/doc/area.md` |
| extract | `signoff extract signoff/wuvote.toml CELL` | `build/extracted/CELL.spice` |
| characterise | `python -m wuvote.characteriser.characterise CELL` | `build/characterise/CORNER/CELL.json` |
| Liberty | `python -m wuvote.characteriser.liberty CELL` | `build/lib/wuvote_CORNER.lib` |
| Verilog | `python -m wuvote.characteriser.verilog CELL` | `build/verilog/CELL.v` |
| datasheet | `python -m wuvote.studies.datasheet CELL` | `build/doc/datasheets/CELL.md` and a layout picture |
| characteriser check | `python -m wuvote.studies.kitcheck` | `build/doc/characteriser_check.md` |
| filter widths | `python -m wuvote.studies.filterwidth CELL...` (`make filterwidths`) | `build/filters/CORNER/NAME.json`: the longest rejected high and low pulse of each filter and its kit composition |
| filter tap study (by hand, not in CI) | `python -m wuvote.studies.filtertaps` | `doc/filter_taps.md` and `doc/filter_taps.csv` |
| least clock period | `signoff sim signoff/wuvote.toml npperiod --out build/signoff/wuvote.sim.npperiod` | `build/signoff/wuvote.sim.npperiod/spec/values.csv` |
| comparison | `python -m wuvote.studies.comparison CELL --periods VALUES.csv` | `build/doc/comparison.md` |
| pin access (by hand, not in CI) | `python -m wuvote.studies.pinaccess CELL KITCELL [--lef LEF]` | `build/pinaccess/CELL-KITCELL/report.md`, `doc/pin_access.md` |
| benches | run by `signoff run` from the `[[bench]]` entries | figures of the specification rows, `doc/benches.rst` |
| sign-off | `signoff run signoff/wuvote.toml` | `build/signoff/wuvote/report.json` |

`make cells`, `make probes`, `make extract`, `make filterwidths`, `make views` and `make studies`
each run their steps for every listed cell and read what the target before them built. `make
library` runs the six in order and then `signoff`. Within a target, each cell is a job of its own. The job count is set once,
as `JOBS` (default: the cores that `nproc` gives), and make runs with `-j$(JOBS)`. The ngspice pools
of the characteriser and the studies take their slots from make's jobserver, so make's jobs and the
simulations share the same count; run outside make, a pool takes every core the process may use,
or `--jobs N`. `make test` runs pytest with `-n $(JOBS)`. The generator, its probes and the figures
of its last run are described in `doc/generator.md`.

The characteriser runs ngspice on the netlist that `signoff extract` writes, at both corners of the
specification (typ_1p20V_25C and slow_1p08V_125C). A table of 5 input slews (0.02 to 1.0 ns,
20% to 80%) by 5 loads (1 to 100 fF) is one ngspice run with one copy of the cell per grid point,
and each input runs once for every state of the other inputs that lets it move the output. Delays
are taken at 50% and slews at 20% and 80%, with a straight input ramp. The published delay and slew
of an arc are the slowest of its side states at each grid point. Internal energy per edge is half
the charge drawn from VDD and half the charge sunk into VSS, times VDD, less leakage and half the
load's CV2, so rise plus fall is the cycle's supply energy less CV2. Input capacitance is the
charge delivered during the input ramp over VDD, the mean over the grid and side states. Leakage
is the power of every source, inputs held high included, in each input state. Each ngspice run
has one thread and its own folder, and prints its measures to 10 digits. The table decks run with
`.options reltol=1e-4` and a step limit of 2 ps, because a 10 ps limit read the fastest output
edges (12 to 16 ps from 20% to 80%) up to 17% slow; `doc/budget.md` gives the study.

The dynamic cell wv_majnp_1 is precharged while CLK is low (`precharge = "!CLK"` in its source
and in `signoff/wuvote.toml`), and its inputs may only rise while CLK is high. Its CLK arc is
characterised like a static arc (Y rises with CLK and falls with it). A data input is timed
during evaluate: CLK rises first, then the input rises and raises Y, and it falls again during
the next precharge, where it moves no output and gives only its charge and energy. The rise
energy of a data input is the charge from VDD times VDD, less leakage and the load's CV2, since
the load is charged from VDD on that edge. Leakage in an evaluate state is measured 1.9 to 2 us
after CLK rises from precharge, once the floating nodes have settled.

Setup of A, B and C is the time by which a falling input must lead the rising CLK, and hold the
time by which a rising input must trail the falling CLK, both between 50% points. They are found
for 3 data slews by 3 clock slews (0.02, 0.14 and 1.0 ns) by `wuvote/characteriser/constraint.py`,
from the state that real operation leaves rather than from DC precharge: each copy of the cell
evaluates a preceding code of A, B and C with CLK high for 2.5 ns, precharges for 2.5 ns while the
inputs take the measured state, and then meets the measured edge. Run 1 of a search tries all
eight preceding codes at data and clock slews of 0.14 ns with 9 offsets over 0.53 ns either side,
and run 2 tries 9 offsets inside the bracket of each code that may still be the worst. The worst
code of each side state is used at every grid point: run 3 tries 17 offsets over 0.3 ns plus half
the sum of both full ramps either side at the other points, and run 4 tries 9 inside each bracket,
so that the bracket ends under 1 ps wide at 0.14/0.14 ns, 4 to 6 ps wide where both slews are
0.14 ns or less, and 14 to 18 ps wide where one is 1.0 ns. Y is disturbed when it ends an evaluate
of 2 ns more than 10% of VDD above ground (setup), or rises more than 10% of VDD at any time
(hold). The least offset at which Y is not disturbed is published, the worse of the two side
states that let the input decide Y. The npretention bench checks the 2 ns reading against a longer
evaluate: at every published setup at 0.14/0.14 ns, Y must stay below VDD/2 for at least the
100 ns of row np_retention in an evaluate of 200 ns (`doc/benches.rst`).

The committed views `lef/`, `lib/`, `verilog/` and the documents `doc/area.md`,
`doc/datasheets/`, `doc/characteriser_check.md` and `doc/comparison.md` are copies of the built
ones and are held equal to them by the `[[rebuilt]]` entries of `signoff/wuvote.toml`. GDS,
extracted netlists, ngspice output and the datasheets' layout pictures are never committed.
Open items are listed in `signoff/pending`.
