# CI time and characterisation runs

These figures are benchmarks. No test times anything, and the budgets are compared with them here only.

## The runs

The first two runs started from a fresh clone of commit c448866 on 2026-12-22, the third and fourth from fresh clones of commits 7da0b92 and ec9663a on the same day, and the fifth from a fresh clone of commit 21375d4 on the same day, all on this project's 8-core AMD EPYC development machine, with HOME empty and CI=true, as `bash .ci/run`. The runs marked 2 cores were limited with `taskset -c 0,1`. Each run installed both Python environments from PyPI, which is included in its wall time. All ended with `SIGNOFF OPEN`, with spec open, and the register bank testbench passed with 235 checks in each. pytest reported 181 passed and 2 expected failures (the listed miss maj3_1_input_loads) on c448866, 238 passed on 7da0b92 and 243 passed on ec9663a, each with the same 2 expected failures. On 21375d4 pytest reported 329 passed and 3 expected failures, the third being the listed miss kit_voter_rise_delay, and its tests include the second simulations of energy, leakage and the kit-built voter. The clone of 21375d4 had no ../shared/lock beside it, so signoff's lock check was not applicable in that run. The sixth run started from a fresh clone of commit bb7247e on the same day, under `taskset -c 0,1`, and its pytest reported 362 passed and the same 3 expected failures, the new tests being those of the netlist QA. Its clone had no ../shared/lock either. The seventh run started from a fresh clone of commit 16c9aa5, the folded hiward_maj3_1 with 16 MOS, on the same day under `taskset -c 0,1`, and its pytest reported 380 passed and 3 expected failures (kit_voter_rise_delay and maj3_1_energy at both corners). Its clone had no ../shared/lock either. The eighth run started from a fresh clone of commit e931b9d, with hiward_tgg_1 in the library, on the same day under `taskset -c 0,1`; its pytest reported 403 passed and the same 3 expected failures, and the bank testbench passed with 301 checks. Its clone had no ../shared/lock either. The ninth run started from a fresh clone of commit 1ba244c on the same day under `taskset -c 0,1`; its pytest reported 403 passed and the same 3 expected failures, and the bank testbench passed with 301 checks. Only its wall time, its flow time and the signoff check times of its build/signoff.txt were kept. The tenth run started from a fresh clone of commit a8310a6, with hiward_filter1_1 in the library, on 2026-12-23 under `taskset -c 0,1`; its pytest reported 459 passed and 5 expected failures (kit_voter_rise_delay, maj3_1_energy at both corners and filter1_pathpulse_icarus twice), and the bank testbench passed with 397 checks. Its clone had no ../shared/lock either. A run from a fresh clone of abedf91, which added the sliced generator, failed after 14 min 29 s in signoff's faults check, because the planted patch of hw_ring no longer applied to the changed generator; 0e38ee6 rewrote the patches and added a test that every patch applies without fuzz. The eleventh run started from a fresh clone of commit 0e38ee6 on 2026-12-23 under `taskset -c 0,1`; its pytest reported 523 passed and the same 5 expected failures, and the bank testbench passed with 397 checks. Its clone had no ../shared/lock either. The twelfth run started from a fresh clone of commit 95bcaee, with hiward_tmrdfrq_1 in the library, on 2026-12-23 under `taskset -c 0,1`; its pytest reported 561 passed and 8 expected failures (the 5 before, miss:tmrdfrq_1_area once and miss:tmrdfrq_1_delay at both corners), and the bank testbench passed with 706 checks. Its clone had no ../shared/lock either. The tests of 7da0b92 and ec9663a include the hardening deck on its drawn cases, on hiward_maj3_1 with the three planted faults, and on every cell of sg13g2_stdcell.

| Run | Wall time | Register bank flow | pytest | Slowest signoff check |
|---|---|---|---|---|
| c448866, 8 cores | 2 min 33 s | 53 s | 27.8 s | routed, 17 s |
| c448866, 2 cores | 3 min 56 s | 76 s | 40.4 s | routed, 34 s |
| 7da0b92, 2 cores | 5 min 28 s | 75 s | 105.0 s | routed, 35 s |
| ec9663a, 2 cores | 6 min 16 s | 86 s | 110.7 s | abutment, 41 s |
| 21375d4, 2 cores | 11 min 51 s | 179 s | 165.7 s | routed, 110 s |
| bb7247e, 2 cores | 11 min 19 s | 167 s | 161.1 s | abutment, 81 s |
| 16c9aa5, 2 cores | 12 min 28 s | 202 s | 234.6 s | routed, 68 s |
| e931b9d, 2 cores | 11 min 23 s | 127 s | 200.6 s | routed, 80 s |
| 1ba244c, 2 cores | 12 min 4 s | 166 s | not kept | arcs, 72 s |
| a8310a6, 2 cores | 14 min 59 s | 181 s | 250.3 s | arcs, 113 s |
| 0e38ee6, 2 cores | 14 min 52 s | 153 s | 279.3 s | arcs, 97 s |
| 95bcaee, 2 cores | 31 min 52 s | 198 s | 285.4 s | arcs, 280 s |

The check times are those that signoff prints for each check. The register bank flow is ORFS from synthesis to GDS, as `make block` records it in build/block/flow_time.txt. The budgets are 60 minutes for CI and 10 minutes for the block's place and route, both on two cores.

## Characterisation

The characteriser runs one ngspice deck for each input, side state and input slew, with all five loads in one deck, and one leakage deck with every input state. hiward_maj3_1 has three inputs with two side states each and five slews, so each corner takes 31 runs. hiward_tgg_1, a state cell, takes one deck for each input edge that changes its state and each slew, and one leakage deck for its held states, so 21 runs, and the library takes 52 runs per corner from e931b9d on. hiward_filter1_1 adds five timing decks, its leakage deck and one run of its threshold bench, so the library takes 59 runs per corner from a8310a6 on. hiward_tmrdfrq_1 takes 19 runs per corner: four clock-to-Q decks and four clear decks, one for each input slew with the four loads in one deck, nine constraint and pulse-width searches of six transients each, one deck of each input toggling alone and one leakage deck of its 12 held states, 88 transients in all. The library takes 78 runs per corner from e0edfd6 on, 156 at both corners against the budget of 1,500. The 8-worker times of the four-cell library were printed by `make views` on this machine before e0edfd6 was committed, from the same sources, and the TMR flip-flop takes most of each corner's time. The wall times below are the ones that the characteriser printed in the CI runs above; the 8-core figures are from c448866 only.

| Corner | Runs | Wall time on 8 workers | Wall time on 2 workers |
|---|---|---|---|
| typ_1p20V_25C | 31 | 7.4 s | 23.6 s on c448866, 26.9 s on 7da0b92, 34.7 s on ec9663a, 58.2 s on 21375d4, 66.2 s on bb7247e, 55.7 s on 16c9aa5 |
| slow_1p08V_125C | 31 | 6.2 s | 25.0 s on c448866, 26.4 s on 7da0b92, 33.4 s on ec9663a, 62.4 s on 21375d4, 65.6 s on bb7247e, 55.1 s on 16c9aa5 |
| typ_1p20V_25C, both cells | 52 | not measured | 77.7 s on e931b9d |
| slow_1p08V_125C, both cells | 52 | not measured | 67.3 s on e931b9d |
| typ_1p20V_25C, three cells | 59 | not measured | 102.1 s on a8310a6 |
| slow_1p08V_125C, three cells | 59 | not measured | 109.9 s on a8310a6 |
| typ_1p20V_25C, three cells | 59 | not measured | 97.6 s on 0e38ee6 |
| slow_1p08V_125C, three cells | 59 | not measured | 120.2 s on 0e38ee6 |
| typ_1p20V_25C, four cells | 78 | 218.4 s, before commit e0edfd6 | 503.9 s on 95bcaee |
| slow_1p08V_125C, four cells | 78 | 218.7 s, before commit e0edfd6 | 488.0 s on 95bcaee |

Both corners together take 62 runs and 48.6 s on two cores in the run of c448866, against the target of 2 minutes for this cell. The budget for the whole library at both corners is 1,500 runs and 20 minutes on two cores.
