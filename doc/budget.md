# CI budget

CI must end within 60 minutes on a machine of 8 cores, and the plan keeps a 2-core machine in
view, so each stage is given in wall time and in core-minutes. `.ci/run` prints both for every
stage. The core-minutes are the user and system time of the stage's finished processes, read from
bash's `times`. The figures below are from `.ci/run` on a clean clone of main at 7b0b28f with an
empty HOME, on the 8-core development machine, at the landing of the characterisation of
wv_maj3i_1.

| stage | make targets | wall time (s) | core-minutes |
|---|---|---|---|
| install | `build/venv/ready` (pip into build/venv) | 40 | 0.7 |
| test | `test` (pytest, 324 tests) | 137 | 2.3 |
| build | `cells extract` (place, route, draw, connectivity, area, `signoff extract`) | 15 | 0.3 |
| characterise | `views` (wv_maj3i_1 at both corners, Liberty, Verilog, datasheet) | 42 | 3.8 |
| studies | `studies` (characteriser check, comparison) | 97 | 6.3 |
| signoff | `signoff run signoff/wuvote.toml` | 35 | 1.5 |
| total | | 366 | 14.9 |

The characterisation of wv_maj3i_1 is 14 ngspice runs: 6 tables (3 inputs, each with 2 side
states) and 1 leakage run at each corner. The studies stage characterises the kit's inv_1 and
nand2_1 twice (schematic and extracted netlists) and the kit composition of the majority-invert at
both corners. Its pool is sized from the free cores when it starts, and the load average left by
the characterise stage keeps it below 8 workers, which is why its wall time is longer than its
core time alone would give. No 2-core machine was tried. Spreading the core-minutes of the
parallel stages over 2 cores and keeping install and test serial gives an estimate of about 10
minutes.

The test stage is dominated by the enumeration of every order of wv_maj3i_1 and by the z3 runs of
the router tests.
