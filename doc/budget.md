# CI budget

CI must end within 60 minutes on a machine of 8 cores, and the plan keeps a 2-core machine in
view, so each stage is given in wall time and in core-minutes. `.ci/run` prints both for every
stage. The core-minutes are the user and system time of the stage's finished processes, read from
bash's `times`. The figures below are from `.ci/run` on a clean clone of main at 9888c2a with an
empty HOME, on the 8-core development machine, after wv_majnp_1 was characterised and its benches
and faults were added.

| stage | make targets | wall time (s) | core-minutes |
|---|---|---|---|
| install | `build/venv/ready` (pip into build/venv) | 43 | 0.7 |
| test | `test` (pytest, 634 tests) | 612 | 10.7 |
| build | `cells extract` (place, route, draw, connectivity and area of two cells, `signoff extract`) | 322 | 5.5 |
| probes | `probes` (four probe cells, `signoff` drc and lvs on the three that route) | 335 | 5.9 |
| characterise | `views` (both cells at both corners, Liberty, Verilog, datasheets) | 464 | 43.9 |
| studies | `studies` (characteriser check, npperiod at both corners, comparison) | 334 | 21.4 |
| signoff | `signoff run signoff/wuvote.toml` (with the four np benches and three faults) | 268 | 14.1 |
| total | | 2378 | 102.1 |

The build and probes stages are serial and spent in the place and route loop: about 2 minutes of
CPU for wv_maj3i_1, 3 for wv_majnp_1 and 5 for the attempts of the reset flip-flop probe, which
does not route. The test stage builds wv_maj3i_1, the probes and the flip-flop probe once more,
and runs the setup and hold search of wv_majnp_1 at one grid point against a plain bisection
(about a minute).

The characterise stage is now mostly the setup and hold searches of wv_majnp_1: 3 data inputs,
each with setup and hold, 4 runs of 9 grid points by 2 side states, at 7 offsets in the first run
and 4 in each later one, at both corners. That is 48 ngspice runs of 72 to 126 cell copies, each
copy a transient of about 5 to 8 ns, against 36 table and leakage runs for both cells. A run's
cost grows with its copies, so the copies are not merged into fewer runs. The studies stage
characterises the kit's inv_1 and nand2_1 twice (schematic and extracted netlists) and the kit
compositions of both cells at both corners, and runs the npperiod bench once per corner for the
comparison's minimum clock period.

Spread over 2 cores, the 102 core-minutes alone would take some 51 minutes, and the serial
stages add to that, so CI no longer fits in 60 minutes on a 2-core machine. No 2-core machine was
tried. The largest shares to cut there are the constraint searches (a coarser first run or one
side state) and the test stage.
