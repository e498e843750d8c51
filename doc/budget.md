# CI budget

CI must end within 60 minutes on a machine of 8 cores, and the plan keeps a 2-core machine in
view, so each stage is given in wall time and in core-minutes. The figures below are from
`.ci/run` on a clean clone of main with an empty HOME, on the 8-core development machine, at the
landing of wv_maj3i_1 (the first cell). Only the sign-off stage runs work in parallel.

| stage | wall time (s) | core-minutes |
|---|---|---|
| install (pip into build/venv) | 26 | 0.4 |
| test (pytest, 161 tests) | 93 | 1.6 |
| build (place, route, draw, connectivity, area) | 8 | 0.1 |
| signoff run | 9 | 0.6 |
| total | 136 | 2.7 |

The test stage is dominated by the enumeration of every order of wv_maj3i_1 and by the z3 runs
of the router tests, about 50 s and 20 s of one core. The core-minutes of `signoff run` come from
its user time in a separate run of the same configuration (33 s of CPU in 10 s of wall time).
Characterisation, the block and the faults are not built yet and take no time here.
