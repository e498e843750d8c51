# CI budget

CI must end within 60 minutes on a machine of 8 cores, and the plan keeps a 2-core machine in
view, so each stage is given in wall time and in core-minutes. `.ci/run` prints both for every
stage. The core-minutes are the user and system time of the stage's finished processes, read from
bash's `times`. The figures below are from `.ci/run` on a clean clone of main at d30f905 with an
empty HOME, on the 8-core development machine, after the generator's cuts per stage and the reset
flip-flop probe.

| stage | make targets | wall time (s) | core-minutes |
|---|---|---|---|
| install | `build/venv/ready` (pip into build/venv) | 35 | 0.6 |
| test | `test` (pytest, 449 tests) | 503 | 8.4 |
| build | `cells extract` (place, route, draw, connectivity and area of two cells, `signoff extract`) | 343 | 5.8 |
| probes | `probes` (four probe cells, `signoff` drc and lvs on the three that route) | 347 | 6.1 |
| characterise | `views` (wv_maj3i_1 at both corners, Liberty, Verilog, datasheet) | 38 | 3.7 |
| studies | `studies` (characteriser check, comparison) | 90 | 5.9 |
| signoff | `signoff run signoff/wuvote.toml` | 100 | 2.6 |
| total | | 1456 | 33.1 |

The build and probes stages are serial and spent in the place and route loop: in that run's
build records, about 2 minutes of CPU for wv_maj3i_1, 3 for wv_majnp_1 and 5 for the six
attempts of the reset flip-flop probe, which does not route. The test stage builds wv_maj3i_1, the
probes and the flip-flop probe once more.

The characterisation of wv_maj3i_1 is 14 ngspice runs: 6 tables (3 inputs, each with 2 side
states) and 1 leakage run at each corner. The studies stage characterises the kit's inv_1 and
nand2_1 twice (schematic and extracted netlists) and the kit composition of the majority-invert at
both corners. Its pool is sized from the free cores when it starts, and the load average left by
the characterise stage keeps it below 8 workers, which is why its wall time is longer than its
core time alone would give. No 2-core machine was tried. Spreading the core-minutes of the
characterise and studies stages over 2 cores and keeping the other stages serial gives an
estimate of about 30 minutes.

The test stage is dominated by the builds of `tests/test_generator.py` and `tests/test_build.py` and
by the enumeration of every order of wv_maj3i_1 in `tests/test_place.py`.
