# Constraint grid of hiward_tmrdfrq_1

The setup and hold tables of hiward_tmrdfrq_1 bend with both slews, so the grid and the max_transition of its inputs were chosen from dense searches of the limits. This report gives those searches and how well each candidate grid, read between its entries as STA reads it, follows them.

## The runs

All runs were made on 2026-12-23 on this project's 8-core development machine, on `build/extracted/hiward_tmrdfrq_1.spice` from `signoff extract`, with the decks of hiward/constraints.py in the working tree that became commit 7c6339e. Each dense row was one deck with a single CLK slew and every pin slew of its row, with 64.8 fF on Q, the searches' own simulator options and a largest time step of 20 ps, and with wider brackets around the predictions than 7c6339e has, which changes the number of transients but not the entries. Every entry is the least whole picosecond at which the cell holds by the rule of the README.

| Run | Corner | CLK and pin slews (ns) | Checks | Entries |
|---|---|---|---|---|
| dense typical | typ_1p20V_25C | 0.0186, 0.0576, 0.0966, 0.1353, 0.174, 0.2517, 0.3294, 0.4851, 0.6408 | setup and hold, both edges of D | 81 per check |
| dense slow | slow_1p08V_125C | 0.0186, 0.0576, 0.0966, 0.1353, 0.174, 0.2517, 0.3294 | setup and hold, both edges of D | 49 per check |
| wide typical | typ_1p20V_25C | 0.0186, 0.0966, 0.3294, 0.7, 1.263 | setup rise, hold fall, recovery, removal | 25 per check |

## Candidate grids

Each candidate was read by bilinear interpolation at every entry of the dense runs up to its last slew and compared with the searched limit there. The tolerance is 5% of the limit or 2 ps, whichever is larger. Both the table and the dense entries lie up to 1 ps above their limits, so a difference of 1 ps can come from the lattice alone.

| Grid (ns) | Corner | Largest difference | Largest share of the tolerance |
|---|---|---|---|
| 0.0186, 0.0966, 0.3294, 1.263 (the clock-to-Q grid) | typ_1p20V_25C | 22 ps below the hold of D falling at a 0.7 ns clock, 13% of it | 2.6 |
| 0.0186, 0.0966, 0.174, 0.3294 | typ_1p20V_25C | 2.0 ps | 1.0 |
| 0.0186, 0.0966, 0.174, 0.3294 | slow_1p08V_125C | 2.5 ps | 1.0 |
| 0.0186, 0.0966, 0.174, 0.2517, 0.3294 | typ_1p20V_25C | 1.0 ps | 0.5 |
| 0.0186, 0.0966, 0.174, 0.2517, 0.3294 | slow_1p08V_125C | 1.5 ps | 0.75 |

The first row compares the 0.3294 and 1.263 ns entries of the wide run with its entry at 0.7 ns. Above 0.3294 ns the hold of D falling bends so far that a grid to 1.263 ns would need about eight slews on each axis, about 2.5 times the searches of the chosen grid. The library therefore uses the five slews of the last two rows, and D, CLK and RESET_B have a max_transition of 0.3294 ns. Recovery and removal were searched densely only in the wide run, where their limits of 400 to 1000 ps leave a tolerance of 20 ps or more. tests/test_constraint_slews.py checks every table at one point between entries at each corner.

## Simulator settings

The searches run with `.option chgtol=1e-16 trtol=1 reltol=1e-3` instead of the delay decks' `chgtol=1e-18 trtol=1 reltol=1e-4`. Both settings searched every entry of 2 by 2 tables at 0.0186 and 0.3294 ns of all six checks at the typical corner. 17 of the 24 entries agreed, and 7 moved by one step of 1 ps: the four entries of the hold of D falling and one hold of D rising came out 1 ps lower with the looser setting, and one setup of each D edge 1 ps higher. The looser setting took about 2.5 times less time. A largest time step of 100 ps instead of 20 ps gave the same 25 entries of the setup of D rising at the typical corner on the chosen grid and took 9% less time, so the characteriser uses 100 ps.
