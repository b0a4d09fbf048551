# CI time and characterisation runs

These figures are benchmarks. No test times anything, and the budgets are compared with them here only. The budgets are 60 minutes for CI and 10 minutes for the block's place and route, both on two cores, and 1,500 ngspice runs and 20 minutes on two cores for the characterisation of the whole library at both corners.

## The runs

Each run started from a fresh clone of its commit on this project's 8-core AMD EPYC development machine, with HOME empty and CI=true, as `bash .ci/run`, and installed both Python environments from PyPI within its wall time. Runs on 2 cores were limited with `taskset -c 0,1`. Every run that finished ended with `SIGNOFF OPEN`, with only spec open. No clone had ../shared/lock beside it from 21375d4 on, so signoff's lock check was not applicable there. The register bank flow is ORFS from synthesis to GDS, as `make block` records it in build/block/flow_time.txt, and the check times are those that signoff prints. A blank was not kept.

| Commit | Date | Cores | Wall time | Register bank flow | pytest time | Slowest signoff check | pytest passed | Expected failures | Bank testbench checks |
|---|---|---|---|---|---|---|---|---|---|
| c448866 | 2026-12-22 | 8 | 2 min 33 s | 53 s | 27.8 s | routed, 17 s | 181 | 2 | 235 |
| c448866 | 2026-12-22 | 2 | 3 min 56 s | 76 s | 40.4 s | routed, 34 s | 181 | 2 | 235 |
| 7da0b92 | 2026-12-22 | 2 | 5 min 28 s | 75 s | 105.0 s | routed, 35 s | 238 | 2 | 235 |
| ec9663a | 2026-12-22 | 2 | 6 min 16 s | 86 s | 110.7 s | abutment, 41 s | 243 | 2 | 235 |
| 21375d4 | 2026-12-22 | 2 | 11 min 51 s | 179 s | 165.7 s | routed, 110 s | 329 | 3 | 235 |
| bb7247e | 2026-12-22 | 2 | 11 min 19 s | 167 s | 161.1 s | abutment, 81 s | 362 | 3 | 235 |
| 16c9aa5 | 2026-12-22 | 2 | 12 min 28 s | 202 s | 234.6 s | routed, 68 s | 380 | 3 | 235 |
| e931b9d | 2026-12-23 | 2 | 11 min 23 s | 127 s | 200.6 s | routed, 80 s | 403 | 3 | 301 |
| 1ba244c | 2026-12-23 | 2 | 12 min 4 s | 166 s | | arcs, 72 s | 403 | 3 | 301 |
| a8310a6 | 2026-12-23 | 2 | 14 min 59 s | 181 s | 250.3 s | arcs, 113 s | 459 | 5 | 397 |
| 0e38ee6 | 2026-12-23 | 2 | 14 min 52 s | 153 s | 279.3 s | arcs, 97 s | 523 | 5 | 397 |
| 95bcaee | 2026-12-23 | 2 | 31 min 52 s | 198 s | 285.4 s | arcs, 280 s | 561 | 8 | 706 |
| 31d5b9e | 2026-12-23 | 2 | 32 min 14 s | | | | | | |
| 90a0244 | 2026-12-23 | 2 | 31 min 1 s | | | | 561 | 8 | 706 |
| 7c6339e | 2026-12-23 | 2 | 43 min 47 s | 208 s | 417.9 s | arcs, 206 s | 615 | 9 | 706 |
| 01bedd5 | 2026-12-23 | 2 | 42 min 22 s | 223 s | 410.6 s | arcs, 218 s | 616 | 9 | 706 |

A run from a fresh clone of abedf91, which added the sliced generator, failed after 14 min 29 s in signoff's faults check, because the planted patch of hw_ring no longer applied to the changed generator. 0e38ee6 rewrote the patches and added a test that every patch applies without fuzz. The figures of 31d5b9e and 90a0244 are those that the closing note of the session that ran them gives, and the rest of those runs was not kept. The landing of 90a0244 passed CI in 1196 s and that of 01bedd5 in 1302 s on the landing machine, whose cores are not recorded.

The expected failures are the listed misses: maj3_1_input_loads on c448866 to ec9663a, then kit_voter_rise_delay, maj3_1_energy at both corners from 16c9aa5 on, filter1_pathpulse_icarus twice from a8310a6 on, tmrdfrq_1_area once and tmrdfrq_1_delay at both corners from 95bcaee on, and tmrdfrq_1_pulse_width_slews from 7c6339e on. The tests of 7da0b92 and later include the hardening deck on its drawn cases, on hiward_maj3_1 with the three planted faults and on every cell of sg13g2_stdcell, and those of 21375d4 and later the second simulations of energy, leakage and the kit-built voter.

## Characterisation

The characteriser runs one ngspice deck for each input, side state and input slew, with all five loads in one deck, and one leakage deck with every input state. The runs of each cell per corner are these:

| Cell | Runs per corner | Decks |
|---|---|---|
| hiward_maj3_1 | 31 | three inputs with two side states each at five slews, and leakage |
| hiward_tgg_1 | 21 | each input edge that changes its state at five slews, and leakage |
| hiward_filter1_1 | 7 | five timing decks, leakage and one run of its threshold bench |
| hiward_tmrdfrq_1 | 19 | four clock-to-Q and four clear decks, one per slew with four loads each, nine constraint and pulse-width searches, the inputs toggling alone and leakage |

The library takes 78 runs per corner from e0edfd6 on, 156 at both corners against the budget of 1,500. Until 7c6339e each search of hiward_tmrdfrq_1 took six transients, 88 transients in all. From 7c6339e on, each of its six constraint decks searches a 5 by 5 table in about 100 transients and each pulse width takes 11, 660 transients in the searches at each corner, as the characteriser prints them. The wall times below are those that the characteriser printed, in the CI runs above where a commit is named.

| Cells | Corner | Runs | Wall time on 2 workers | Where |
|---|---|---|---|---|
| hiward_maj3_1 | typ_1p20V_25C | 31 | 23.6 s | c448866 |
| hiward_maj3_1 | slow_1p08V_125C | 31 | 25.0 s | c448866 |
| hiward_maj3_1 | typ_1p20V_25C | 31 | 26.9 s | 7da0b92 |
| hiward_maj3_1 | slow_1p08V_125C | 31 | 26.4 s | 7da0b92 |
| hiward_maj3_1 | typ_1p20V_25C | 31 | 34.7 s | ec9663a |
| hiward_maj3_1 | slow_1p08V_125C | 31 | 33.4 s | ec9663a |
| hiward_maj3_1 | typ_1p20V_25C | 31 | 58.2 s | 21375d4 |
| hiward_maj3_1 | slow_1p08V_125C | 31 | 62.4 s | 21375d4 |
| hiward_maj3_1 | typ_1p20V_25C | 31 | 66.2 s | bb7247e |
| hiward_maj3_1 | slow_1p08V_125C | 31 | 65.6 s | bb7247e |
| hiward_maj3_1 | typ_1p20V_25C | 31 | 55.7 s | 16c9aa5 |
| hiward_maj3_1 | slow_1p08V_125C | 31 | 55.1 s | 16c9aa5 |
| two cells | typ_1p20V_25C | 52 | 77.7 s | e931b9d |
| two cells | slow_1p08V_125C | 52 | 67.3 s | e931b9d |
| three cells | typ_1p20V_25C | 59 | 102.1 s | a8310a6 |
| three cells | slow_1p08V_125C | 59 | 109.9 s | a8310a6 |
| three cells | typ_1p20V_25C | 59 | 97.6 s | 0e38ee6 |
| three cells | slow_1p08V_125C | 59 | 120.2 s | 0e38ee6 |
| four cells | typ_1p20V_25C | 78 | 503.9 s | 95bcaee |
| four cells | slow_1p08V_125C | 78 | 488.0 s | 95bcaee |
| four cells, constraint tables | typ_1p20V_25C | 78 | 786.3 s | 7c6339e |
| four cells, constraint tables | slow_1p08V_125C | 78 | 832.4 s | 7c6339e |
| four cells, constraint tables | typ_1p20V_25C | 78 | 814.1 s | 01bedd5 |
| four cells, constraint tables | slow_1p08V_125C | 78 | 732.1 s | 01bedd5 |

From 7c6339e on the characterisation of both corners takes 27 minutes on two cores, over its budget of 20 minutes, and CI takes 44 minutes. Against the run of 95bcaee, the constraint tables of hiward_tmrdfrq_1 added 4.7 minutes to the typical corner and 5.7 minutes to the slow one.

On 8 workers the single voter took 7.4 s typical and 6.2 s slow in the run of c448866, and the four-cell library 218.4 and 218.7 s in a `make views` before e0edfd6 was committed. With both corners started together on 3 workers each while other ngspice runs shared the machine, the library of 7c6339e took 702.6 s typical and 674.7 s slow, in 55 minutes of processor time.
