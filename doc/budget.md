# CI budget

CI must end within 60 minutes on the machine it runs on, which has 8 cores now and may have 2
later, so each stage is given in wall time and in core-minutes. `.ci/run` prints both for every
stage. The core-minutes are the user and system time of the stage's finished processes, read from
bash's `times`. The fault rebuilds run inside `signoff run` and are printed once more on a line of
their own by `python -m wuvote.studies.budget faults build/signoff/wuvote`, which reads the time
of the faults check from `signoff`'s report and each entry's generator time from its build log.

Make, pytest and the ngspice pools share one job count, `JOBS`, set once to the cores that `nproc`
gives. Each cell, probe and extraction is a make job of its own, and the characteriser's pools
take their slots from make's jobserver, so a pool never reads the load of the moment.

The figures below are from `.ci/run` on a clean clone of main at 0fdc4bf with an empty HOME, on
the 8-core development machine. The budget column is the plan's share for the whole library of
ten cells and the block. Four cells are built: wv_maj3i_1, wv_majnp_1 (with its keeper),
wv_filtw1_1 and wv_filtw2_1.

| stage | make targets | budget (core-min) | wall time (s) | core-minutes |
|---|---|---|---|---|
| install | `build/venv/ready` (pip into build/venv) | 1 | 27 | 0.4 |
| test | `test` (pytest on 8 workers, 1,139 tests) | 4 | 250 | 8.8 |
| build | `cells`, then `extract` (place, route, draw, connectivity and area of four cells, `signoff extract` of ten) | 12 | 27 | 1.7 |
| probes | `probes` (five probe cells, `signoff` drc and lvs on the three that route) | 4 | 44 | 1.7 |
| filters | `filterwidths` (rejected widths of both filters and their kit compositions at both corners) | part of studies | 61 | 4.0 |
| characterise | `views` (four cells at both corners, Liberty, Verilog, datasheets) | 55 | 607 | 66.3 |
| studies | `studies` (characteriser check, npperiod at both corners, comparison) | 6 | 120 | 4.9 |
| signoff | `signoff run signoff/wuvote.toml` (four np benches, two filter benches and five faults) | 20 | 413 | 25.6 |
| fault builds | inside signoff, the five entries' rebuilds summed | 10 | 194 | 2.9 |
| total | | about 120 | 1549 | 113.4 |

The run took 25.8 minutes and 113.4 core-minutes. Four stages are over their share and are listed
in `signoff/pending`:

- The test stage took 8.8 core-minutes against 4. The constraint search of wv_majnp_1 checked
  against plain bisections from the same preceding cycle (setup and hold, two grid points each),
  the builds of the reset flip-flop probe and of the notch case in `tests/test_misses.py` and the
  transient checks of the probe's schematic take most of it. The other tests build no library
  cell.
- The characterise stage took 66.3 core-minutes for four cells, more than the 55 that the plan
  gives the whole library, and 21 more than in the run at 4315979 (45.3), which characterised
  wv_majnp_1 without its keeper and the filters with their earlier output inverters. Where the
  added time goes was not measured per cell. At 4315979 the tables and leakage of wv_maj3i_1 and
  wv_majnp_1 took about 26.5 core-minutes, because the 2 ps step limit costs four times the
  former 10 ps limit, which read the fastest output edges up to 17% slow (below), the setup and
  hold searches of wv_majnp_1 about 11, and each filter about 3.5 to 3.7 for its one arc at both
  corners.
- The filter widths and the studies together took 8.9 core-minutes against the 6 of the studies.
  Each filter and its kit composition are bisected in 14 steps at both corners, and the narrow
  filter's set-aside composition of one sg13g2_dlygate4sd3_1 per tap once more.
- The signoff stage took 25.6 core-minutes against 20 (11.8 at 4315979). Each filter bench now
  bisects the cell and its chain at three loads, and the two filter faults run their bench again,
  and npretention adds the twelve-copy sequence deck and 48 setup runs of 200 ns at each corner.

The five fault rebuilds took 194 s of wall time and 2.9 core-minutes in the generator, and the
faults check 264 s, within their share.

Spread over 2 cores, the 113.4 core-minutes alone would take about 57 minutes, near the 60 that CI
may take. No 2-core machine was tried; `tests/test_characterise.py` runs the characteriser's pool
against an empty jobserver fifo, as `make -j2` leaves it.

## Constraint searches

The setup and hold searches of wv_majnp_1 at both corners were timed alone, three ngspice runs at
a time on the extracted netlist, by calling `characterise_constraints` under `/usr/bin/time`. On
the code of 00ac345 (searches from DC precharge, 7 offsets in the first run and 4 in each later
one) they took 1253 CPU-seconds (20.9 core-minutes); on the working tree on top of 16f2772 (a
preceding clock cycle for every copy, each copy its own transient within the deck, the worst
code found in runs 1 and 2) they took 645 CPU-seconds (10.75 core-minutes). Both runs made 48
ngspice runs, four for each pin, kind and corner. The machine was shared with other jobs.

## Simulator settings

The table decks of the characteriser (delay, transition, internal energy and input charge) run
with `.options reltol=1e-4` and a step limit of 2 ps (`.tran 1p STOP 0 2p`), and one ngspice run
holds a whole table with one copy of the cell per grid point. The leakage decks and the
constraint searches keep their own settings, which were not measured here.

The settings were chosen on one table of each cell at typ_1p20V_25C, each on the full grid of 5
slews by 5 loads:

| cell | table |
|---|---|
| wv_maj3i_1 | A, with B high and C low |
| wv_majnp_1 | A during evaluate, with B high and C low |
| wv_majnp_1 | CLK, with A and B high and C low |

Every setting ran twice, three ngspice runs at a time, and the CPU time is the mean user plus
system time of the ngspice process (`/usr/bin/time`). The machine was shared with other jobs, and
repeated runs of one deck differ by up to 50%. The measures were printed with 10 significant
digits (`NGSPICE_MEAS_PRECISION=9`), because ngspice's default of 6 resolves a crossing near
10 ns only to 0.1 ps, which is 0.7% of the fastest slews. The figures come from a study
script kept outside the repository, which builds the decks with `table_deck` and `evaluate_deck`,
rewrites their `.options` and `.tran` lines and reduces them with `reduce_table` and
`reduce_evaluate`, run on the working tree on top of commit 00ac345 on the 8-core development
machine.

The first reference was the former setting (reltol 1e-4 and a 10 ps step limit), and no looser
setting stayed within 1% of it: reltol 3e-4 at 10 ps already moved a fall slew of CLK by 3.3%.
A finer step limit showed that the 10 ps run is itself far from converged, so every setting is
given below against a 0.5 ps step limit. At 1 ps every delay and slew lies within 0.13% of that
reference. The differences are the largest over the three tables and all 25 grid points.

| step limit | reltol | CPU s, A of wv_maj3i_1 | CPU s, A of wv_majnp_1 | CPU s, CLK of wv_majnp_1 | delay (%) | slew (%) | energy (%) | input charge (%) |
|---|---|---|---|---|---|---|---|---|
| 0.5 ps | 1e-4 | 137.5 | 204.1 | 173.7 | reference | reference | reference | reference |
| 1 ps | 1e-4 | 66.6 | 113.4 | 92.9 | 0.01 | 0.13 | 0.07 | 0.17 |
| 2 ps | 1e-4 | 32.4 | 59.0 | 46.0 | 0.04 | 0.69 | 0.20 | 0.56 |
| 2 ps | 1e-3 | 39.6 | 57.4 | 42.4 | 0.04 | 0.69 | 0.18 | 0.56 |
| 3 ps | 1e-4 | 27.8 | 41.5 | 28.1 | 0.09 | 1.45 | 0.59 | 0.97 |
| 5 ps | 1e-4 | 15.8 | 23.2 | 18.4 | 0.23 | 4.26 | 0.69 | 1.57 |
| 10 ps | 1e-4 | 9.9 | 11.5 | 9.3 | 0.93 | 17.42 | 1.21 | 3.99 |
| 10 ps | 3e-4 | 9.1 | 12.4 | 9.2 | 0.93 | 15.44 | 1.75 | 3.99 |
| 10 ps | 1e-3 | 9.4 | 10.6 | 8.6 | 0.93 | 15.36 | 1.75 | 3.99 |
| 20 ps | 1e-4 | 5.2 | 6.8 | 5.1 | 2.38 | 33.61 | 3.54 | 8.36 |
| 20 ps | 3e-4 | 5.1 | 6.2 | 5.1 | 3.60 | 53.83 | 3.94 | 8.36 |
| 20 ps | 1e-3 | 4.8 | 6.7 | 5.4 | 3.36 | 57.40 | 5.15 | 8.36 |
| 50 ps | 1e-4 | 3.3 | 3.8 | 3.6 | 2.18 | 28.16 | 7.28 | 14.17 |
| 50 ps | 3e-4 | 2.9 | 3.8 | 3.0 | 5.76 | 86.10 | 15.19 | 14.03 |
| 50 ps | 1e-3 | 2.3 | 4.0 | 2.9 | 6.49 | 120.11 | 16.46 | 14.23 |
| none | 1e-4, 3e-4, 1e-3 | 1.3 to 1.8 | 1.8 to 2.3 | 1.5 to 2.7 | fails | fails | fails | fails |

The largest errors are in the fastest output edges. The fall slew of CLK to Y of wv_majnp_1 at
0.14 ns and 1 fF is 15.49 ps at 0.5 ps, 15.60 ps at 2 ps and 18.19 ps at 10 ps. Without a step
limit ngspice takes steps longer than the 0.2 ns windows in which the supply current at rest is
averaged, and those measures fail. The step limit of 2 ps is the cheapest that keeps every delay
and slew within 1% of the reference. At 2 ps the reltol makes no difference to the results (the
same to 4 digits) and none to the CPU time beyond the spread of repeated runs, so reltol stays at
1e-4, which the leakage decks share. The change costs 3.3 to 5.1 times the CPU time of a table.

For both cells at both corners, the 36 table and leakage runs (without the constraint searches)
took 1593 CPU-seconds and 551 s on 3 workers at 2 ps, against 389 CPU-seconds and 133 s at 10 ps,
so the characterise stage grows by about 20 core-minutes. The published tables moved by up to
15.7% (the fall transition of CLK of wv_majnp_1 at 0.14 ns and 1 fF, 18.4 ps at 10 ps and 15.9 ps
at 2 ps, typ_1p20V_25C) and 6.8% at slow_1p08V_125C. Every other delay and slew moved by at most
3.7%, energies by at most 1.8% and input capacitances by less than 0.8%. These figures come from two runs
of `characterise.characterise` on the same tree and machine, one at each step limit.

At 2 ps, one run of 25 copies was compared with 25 runs of one copy each (every grid point in a
deck of its own, the window set by its own slew). The figures are the means of two runs of the
same study script on the same tree and machine.

| table | one run of 25 copies (CPU s) | 25 runs of one copy (CPU s) | largest delay and slew difference (%) |
|---|---|---|---|
| A of wv_maj3i_1 | 40.6 | 38.7 | 0.27 |
| A of wv_majnp_1 | 50.7 | 48.5 | 0.02 |
| CLK of wv_majnp_1 | 43.5 | 42.9 | 0.31 |

Loading the models and the netlist costs about 0.2 CPU-seconds a run, so the cost of a run is its
transient, which grows about linearly with the copies. The two ways differ by 1% to 5%, less than
the spread of repeated runs, so a table stays one run of 25 copies, which keeps one process and
one output per table. The energy of the data input's fall during precharge differs by up to 21%
between the two, because the rest current subtracted over that window is taken 1 ns after CLK
falls, while the precharge of the N stage's inner nodes still draws some 0.3 uA, and the
single-copy decks have shorter windows.

Two more settings were tried against the 0.5 ps reference on the same three tables, on the
working tree on top of 2696abc with the same study script. A 10 ps step limit with `trtol=1` or
`trtol=2` took 10 to 18 CPU-seconds a table, about the cost of the former setting, and still read
slews 3.1% to 8.6% off. Breakpoints
every 2 ps for 3.5 ns after each input edge, with a step limit of 20 to 100 ps elsewhere, kept
every delay and slew within 0.55% but took 77 to 112 CPU-seconds a table, more than the 2 ps
limit.
