# CI time and characterisation runs

These figures are benchmarks. No test times anything, and the plan's budgets are compared with them here only.

## The runs

Both runs started from a fresh clone of commit 1e46587 on 2026-12-22, on this project's 8-core AMD EPYC development machine, with HOME empty and CI=true, as `bash .ci/run`. The second run was limited to two cores with `taskset -c 0,1`. Each run installed both Python environments from PyPI, which is included in its wall time. Both ended with `SIGNOFF OPEN`, with routed and spec open, and pytest reported 151 passed and 2 expected failures (the listed miss maj3_1_input_loads).

| Run | Wall time | pytest | Slowest signoff check |
|---|---|---|---|
| 8 cores | 1 min 11 s | 17.8 s | abutment, 7 s |
| 2 cores (`taskset -c 0,1`) | 2 min 10 s | 33.7 s | abutment, 17 s |

The plan allows 60 minutes for CI on two cores.

## Characterisation

The characteriser runs one ngspice deck for each input, side state and input slew, with all five loads in one deck, and one leakage deck with every input state. hiward_maj3_1 has three inputs with two side states each and five slews, so each corner takes 31 runs.

| Corner | Runs | Wall time on 8 workers | Wall time on 2 workers |
|---|---|---|---|
| typ_1p20V_25C | 31 | 6.0 s | 21.9 s |
| slow_1p08V_125C | 31 | 5.7 s | 20.7 s |

Both corners together take 62 runs and 42.6 s on two cores, against the target of 2 minutes for this cell. The plan's budget for the whole library at both corners is 1,500 runs and 20 minutes on two cores.
