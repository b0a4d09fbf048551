# hiward

hiward is a library of radiation-hardened standard cells for the IHP SG13G2 process. Every cell is double height and abuts the kit's sg13g2_stdcell cells in a pair of rows. The cells are built from Python source: the netlists are written with Hdl21 and ihp-hdl21, the layouts are expanded from stick diagrams with klayout.db, and the Liberty comes from the project's own ngspice runs on the extracted netlists.

The first cell, the majority voter hiward_maj3_1, is built and passes signoff's drc, abutment, lvs, pex, lef, original, logic, liberty, arcs and rebuilt checks. The KLayout decks that prove the hardening of a cell GDS, the netlist QA, the TMR flip-flops, the filters and the routed register bank are not written yet. Each of them has a row in signoff/pending, and `make` prints that list. Until the decks exist, the layout generator prints the designed value of each hardening rule for every cell it draws.

## Building and testing

| Command | What it does |
|---|---|
| `make` | builds the library from source and prints each cell's area, delays and the pending list |
| `make test` | builds the library, runs pytest and then `signoff run signoff/hiward.toml`, whose output is kept in build/signoff.txt |

On a fresh machine these two commands do all the set-up. They create the Python environments build/venv and build/venv-hdl21 and install the packages listed in requirements.txt and requirements-hdl21.txt. CI runs `.ci/run`, which installs what is missing and calls `make test`.

## Tools

The following tools must be on PATH, and PDK_ROOT must name the folder that holds ihp-sg13g2.

| Tool | Used for |
|---|---|
| signoff | the sign-off checks |
| ngspice | characterisation and the study benches |
| KLayout | layout, abstracts and the hardening decks |
| Magic | extraction, which signoff runs |
| Icarus Verilog | simulation of the Verilog models |
| Python 3.11 | the generators, the tests and both environments |

## Sign-off

The library is signed off only when the last line that signoff prints is `SIGNOFF PASS`. A last line of `SIGNOFF OPEN` means that every check that failed is on the pending list. The pending list is signoff/pending, one row for each item that is not met yet, each with its reason. signoff prints only its own rows of that list, so `.ci/run` prints the whole list at the end of every run.

## Documents

| Document | Contents |
|---|---|
| doc/conventions.md | site, rails, ties, wells, pins and Metal2 bands of every cell |
| doc/design_review.rst | the faults found in the design review and the test or run that covers each |
| doc/datasheets/ | one datasheet for each cell, written by `python -m hiward.datasheet` |
| reports/ci_time.md | wall time of CI and run counts of the characteriser, with the run that measured them |
