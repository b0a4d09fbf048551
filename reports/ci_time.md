# CI time and characterisation runs

These figures are benchmarks. No test times anything, and the plan's budgets are compared with them here only.

## The runs

Both runs started from a fresh clone of commit c448866 on 2026-12-22, on this project's 8-core AMD EPYC development machine, with HOME empty and CI=true, as `bash .ci/run`. The second run was limited to two cores with `taskset -c 0,1`. Each run installed both Python environments from PyPI, which is included in its wall time. Both ended with `SIGNOFF OPEN`, with spec open, and pytest reported 181 passed and 2 expected failures (the listed miss maj3_1_input_loads). The register bank testbench passed with 235 checks in both.

| Run | Wall time | Register bank flow | pytest | Slowest signoff check |
|---|---|---|---|---|
| 8 cores | 2 min 33 s | 53 s | 27.8 s | routed, 17 s |
| 2 cores (`taskset -c 0,1`) | 3 min 56 s | 76 s | 40.4 s | routed, 34 s |

The check times are those that signoff prints for each check. The register bank flow is ORFS from synthesis to GDS, as `make block` records it in build/block/flow_time.txt. The plan allows 60 minutes for CI and 10 minutes for the block's place and route, both on two cores.

## Characterisation

The characteriser runs one ngspice deck for each input, side state and input slew, with all five loads in one deck, and one leakage deck with every input state. hiward_maj3_1 has three inputs with two side states each and five slews, so each corner takes 31 runs. The wall times below are the ones that the characteriser printed in the two CI runs above.

| Corner | Runs | Wall time on 8 workers | Wall time on 2 workers |
|---|---|---|---|
| typ_1p20V_25C | 31 | 7.4 s | 23.6 s |
| slow_1p08V_125C | 31 | 6.2 s | 25.0 s |

Both corners together take 62 runs and 48.6 s on two cores, against the target of 2 minutes for this cell. The plan's budget for the whole library at both corners is 1,500 runs and 20 minutes on two cores.
