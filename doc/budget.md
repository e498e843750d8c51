# CI budget

CI must end within 60 minutes on a machine of 8 cores, and the plan keeps a 2-core machine in
view, so each stage is given in wall time and in core-minutes. `.ci/run` prints both for every
stage. The core-minutes are the user and system time of the stage's finished processes, read from
bash's `times`. The figures below are from `.ci/run` on a clean clone of main at 63fb6d2 with an
empty HOME, on the 8-core development machine, at the landing of the generator for every kind of
column, which draws wv_maj3i_1, wv_majnp_1 and three probes.

| stage | make targets | wall time (s) | core-minutes |
|---|---|---|---|
| install | `build/venv/ready` (pip into build/venv) | 30 | 0.5 |
| test | `test` (pytest, 441 tests) | 218 | 3.7 |
| build | `cells extract` (place, route, draw, connectivity and area of two cells, `signoff extract`) | 289 | 4.9 |
| probes | `probes` (three probe cells, `signoff` drc and lvs) | 42 | 1.0 |
| characterise | `views` (wv_maj3i_1 at both corners, Liberty, Verilog, datasheet) | 32 | 3.0 |
| studies | `studies` (characteriser check, comparison) | 71 | 4.7 |
| signoff | `signoff run signoff/wuvote.toml` | 64 | 1.9 |
| total | | 746 | 19.6 |

The build stage is serial and dominated by the place and route loop: 112 s of CPU for
wv_maj3i_1 (10 attempts) and 173 s for wv_majnp_1 (5 attempts), in `doc/generator.md`.

The characterisation of wv_maj3i_1 is 14 ngspice runs: 6 tables (3 inputs, each with 2 side
states) and 1 leakage run at each corner. The studies stage characterises the kit's inv_1 and
nand2_1 twice (schematic and extracted netlists) and the kit composition of the majority-invert at
both corners. Its pool is sized from the free cores when it starts, and the load average left by
the characterise stage keeps it below 8 workers, which is why its wall time is longer than its
core time alone would give. No 2-core machine was tried. Spreading the core-minutes of the
characterise and studies stages over 2 cores and keeping the other stages serial gives an
estimate of about 15 minutes.

The test stage is dominated by the build of wv_maj3i_1 in `tests/test_build.py` and by the
enumeration of every order of wv_maj3i_1 in `tests/test_place.py`.
