# wuvote

wuvote is a library of radiation-tolerant voter cells for the IHP SG13G2 open PDK at 1.2 V. The
2-of-3 majority (the carry of a full adder, AB + BC + CA) is drawn in several topologies, each cell
is generated from a hand-written CDL by the project's own placer (CP-SAT), router (z3) and drawer
(klayout.db), and every landing is judged by the machine's `signoff` command.

## Set-up

Two commands do all set-up on a fresh machine, from the root of a clone:

    make library     # builds every cell and runs signoff run signoff/wuvote.toml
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

Python packages: klayout, ortools, z3-solver, networkx, numpy and pytest, pinned in `requirements.txt`.

## Flow

| step | command | output |
|---|---|---|
| template | `make template` | `template/sg13g2.json` (generated, committed) |
| place, route, draw | `python -m wuvote.build CELL` | `build/gds/CELL.gds`, `build/lef/CELL.lef`, `build/place/status.txt` |
| connectivity | run by the build | `build/connect/CELL.txt` |
| area | `python -m wuvote.area CELL` | `build/doc/area.md` |
| sign-off | `signoff run signoff/wuvote.toml` | `build/signoff/wuvote/report.json` |

The committed views `lef/` and `doc/area.md` are copies of the built ones and are held equal to
them by the `[[rebuilt]]` entries of `signoff/wuvote.toml`. GDS and other build output are never
committed. Open items are listed in `signoff/pending`.
