# hiward

hiward is a library of radiation-hardened standard cells for the IHP SG13G2 process. Every cell is double height and abuts the kit's sg13g2_stdcell cells in a pair of rows. The cells are built from Python source: the netlists are written with Hdl21 and ihp-hdl21, the layouts are expanded from stick diagrams with klayout.db, and the Liberty comes from the project's own ngspice runs on the extracted netlists.

The first cell, the majority voter hiward_maj3_1, is built and passes signoff's drc, abutment, lvs, pex, lef, original, logic, liberty, arcs and rebuilt checks. It is folded over both half rows in 13 sites, with its three two-high stacks in the lower half, the kit's X1 output stage or wider in the upper half, and Y crossing between them in GatPoly under the middle rail. The transition guard gate hiward_tgg_1, a Muller C-element with a weak keeper and the same output stage, is built in 13 sites with its stacks and keeper in the lower half, and both Yb and the stored Q cross the middle rail. The class 1 delay filter hiward_filter1_1 is built in 17 sites. Its lower half holds a delay line of two inverters and a C-element of two pairs of two-high stacks that compares A with the line's output Ad, and its upper half holds the C-element's keeper, its storage inverter and the output stage, with Yb alone crossing the middle rail. The TMR flip-flop hiward_tmrdfrq_1 is built in 83 sites from three copies of one vertical slice and a voter slice (see Flip-flops). All four cells are placed and routed among kit cells in the register bank of block/, whose GDS passes signoff's routed check (the kit's DRC and LVS). The hardening deck measures the tap, contact, rail and ring rules on every MOS of a cell GDS and reports no finding on any cell. The netlist QA checks series stacks and finds storage loops, and reports no finding on the schematic or the extracted netlist of any cell. The rules that need redundant copies (HW.BAND, HW.NWELL, HW.SEP, QA.ISO and QA.VOTE), the TMR flip-flop with enable and the class 2 and 3 filters are not written yet. Each of them has a row in signoff/pending, and `make` prints that list.

## Building and testing

| Command | What it does |
|---|---|
| `make` | builds the library from source, runs the hardening deck and the netlist QA on every cell and prints each cell's area, delays and the pending list |
| `make kit-report` | runs the hardening deck on every cell of the kit's sg13g2_stdcell GDS and the netlist QA on every cell of its CDL, and writes reports/harden_sg13g2_stdcell.md and reports/qa_sg13g2_stdcell.md |
| `make harden-report` | writes reports/harden_hiward.md from the deck's last run on the library's cells |
| `make block` | places and routes the register bank with ORFS into build/block/ and writes build/block/block.md |
| `make block-report` | copies build/block/block.md of the last run to reports/block.md |
| `make test` | builds the library and the register bank, runs pytest and the register bank testbench, and then `signoff run signoff/hiward.toml`, whose output is kept in build/signoff.txt |

On a fresh machine these two commands do all the set-up. They create the Python environments build/venv and build/venv-hdl21 and install the packages listed in requirements.txt and requirements-hdl21.txt. CI runs `.ci/run`, which installs what is missing and calls `make test`.

## Adding a cell

The library's cells are the list `cells` under [library] in signoff/hiward.toml. The Makefile, the register bank flow and the tests read that list through `python -m hiward.library`, so no other file names the cells. To add a cell, you change these places only:

| Place | What you add |
|---|---|
| cells/CELL/ | the Hdl21 schematic (schematic.py), the stick diagram (stick.py) and cell.toml with its function and pins |
| signoff/hiward.toml | the cell's name in [library] cells |
| block/hiward_bank.v | a lane module that uses the cell and one instance line of it |
| signoff/pending | the cell's plan:cell row removed, and a row for each of its figures that is not met yet |

`make` then builds its netlist, layout, extraction, Liberty, LEF, Verilog and datasheet with the others.

## Register bank

block/hiward_bank.v is a bank of eight bits. Each bit of d passes a hiward_filter1_1 before it reaches the registers, so a pulse on d narrower than the filter's threshold never reaches them. Each bit is held in three sg13g2_dfrbp_1, each behind a sg13g2_mux2_1 for the enable, and each copy has its own hiward_maj3_1 that votes all three copies and feeds that copy's multiplexer, so a wrong copy is scrubbed at the next clock edge. The output of the first voter is the bit's output q, and a hiward_tgg_1 compares it with the second voter's output and drives qg, which takes a value once both voters agree on it and holds while they disagree. block/config.mk runs it through ORFS on the ihp-sg13g2 platform with the library's LEF, Liberty and GDS and the double-height site hiward_dh. block/pre_floorplan.tcl marks every hiward cell without a clock pin (today the voters, the guard gates and the filters) dont_touch after connecting their supplies. Flip-flops are left unmarked, because clock-tree synthesis must reconnect their clock pins. Once the power grid is drawn, block/place_under_stripe.tcl fixes the first voter by name in a double-height row near the middle of the core, with its poly crossing of the middle rail on the centre line of the first VDD stripe of TopMetal1, where the grid drops a Metal1-to-TopMetal1 via stack onto that rail. The routed block's DRC and LVS then show that the crossing lies below the grid's metal.

| Port | Direction | Function |
|---|---|---|
| clk | input | clock, rising edge |
| rst_n | input | asynchronous reset, active low |
| en | input | load d when asserted, hold otherwise |
| d[7:0] | input | data |
| q[7:0] | output | voted data |
| qg[7:0] | output | voted data through the guard gates |
| qt[7:0] | output | filtered data through the TMR flip-flops, loaded on every clock edge |

The testbench tests/block/hiward_bank_tb.v runs on the kit's Verilog models and verilog/hiward.v. It checks reset, load and hold, forces each copy of each bit to the wrong value and expects q to stay right, and forces two copies together and expects q to follow them. It then forces the second voter of each bit to the wrong value between clock edges, with each bit holding 0 once and 1 once, and expects qg to hold its value. It checks that qt loads d on every clock edge and holds while d moves between edges. Last, it sends a high and a low pulse on each bit of d across a loading clock edge, 0.7 times the filter's threshold and 0.8 ns wide. The short pulse must leave q and the filter's output unchanged, and the long one must be registered. The long pulse is longer than the model's path delay, because Icarus rejects every pulse shorter than the path delay (see Delay filters). reports/block.md holds the figures of a run.

## Delay filters

A delay filter passes a level on A to X only once A has held it for the filter's threshold. hiward_filter1_1 delays A by two inverters into Ad and compares A with Ad in a C-element, which takes their value once both agree and holds otherwise. A pulse narrower than the line's delay ends before Ad arrives, so the C-element never sees both inputs agree on the new value.

The threshold is measured by benches/filter1.sp, a plain ngspice deck that is the [[bench]] named filter1 of signoff/hiward.toml, on the extracted netlist at each corner. It drives one instance with a high pulse and another with a low pulse, each measured between the middles of its two 30 ps edges into 10 fF. A first pair of runs checks that a 1056 ps pulse reaches X and a 32 ps pulse does not, where reaching means that X crosses half the supply. Ten bisection steps then narrow each threshold to 1 ps. The deck prints filter1.threshold_ps once for each polarity, so signoff's spec check holds both against the class limits (200 to 400 ps), as well as filter1.skew_pct (at most 10%) and the delay from A to X for a rising and a falling level held for 2 ns. Both thresholds, and the min_pulse_width that the Liberty takes from them, hold for these 30 ps edges into 10 fF: a threshold grows with the load on X and with slower edges on A. In the register bank at the slow corner, where a kit sg13g2_buf_1 drives A and X drives D of one hiward_tmrdfrq_1 and A1 of three sg13g2_mux2_1, the high-pulse threshold is above the class limit of 400 ps. A probe deck on the extracted netlists of 01bedd5 found this, and no test holds it. A bracket that does not hold prints no threshold, so the spec check fails.

The characteriser runs the same deck at each corner and writes the two thresholds into the Liberty as a min_pulse_width group of A, the high pulse as its rise_constraint and the low pulse as its fall_constraint. The Verilog model sets PATHPULSE$A$X to the narrower of the two at the typical corner. signoff's arcs check notes the min_pulse_width of the filter as not simulated, since a buffer has no input sequence that shows it, so tests/test_filter_pulses.py stands in for it. It drives the extracted filter at each corner with pulses 5% under and 5% over each Liberty threshold, measured back from the waveforms, and expects X to stay under half the supply on the narrow ones and to cross it and return on the wide ones. Icarus 13.0 ignores PATHPULSE$ and rejects every pulse shorter than the path delay, as for an inertial delay, so in Icarus the model also rejects pulses between the threshold and the path delay. tests/test_pulse_width.py keeps that case as an expected failure, and signoff/pending lists it as miss:filter1_pathpulse_icarus.

The filter's datasheet compares it with filters of kit cells, each a kit delay gate (sg13g2_dlygate4sd1_1, sd2_1 or sd3_1) feeding the kit C-element that the guard gate's datasheet uses, with the thresholds from the same bench on the kit's SPICE netlists.

## Flip-flops

hiward_tmrdfrq_1 holds three copies of a rising-edge D flip-flop, each with its own clock and reset buffers, so a strike on a buffer upsets one copy only. Each copy is a master and a slave latch of clocked inverters. Its reset inverter gives r, a NOR of CLK and r gives the clock phase cn, and two inverters give cp for the master and cs for the slave, so cn stays low during a reset and the slave passes the master's cleared value. The master latch closes through a NOR with r. The voter is the stack arrangement of hiward_maj3_1 (AB, BC and CA) on the three slaves' outputs sb0, sb1 and sb2, with the kit's X1 output stage on Q. No stack is higher than two.

Each copy is one vertical slice over both half rows, in its own rings and NWell island, placed three times, with the voter's slice between copies 1 and 2. A slice can pass only two nets between its halves, one in each edge zone, so the clock buffers and the master sit in the upper half and the slave in the lower half, and only cn and mb cross. D, CLK and RESET_B run in Metal2 along the upper half row to every copy, and the routes of sb0, sb1 and sb2 to the voter are 19.345 um each. They differ in extracted capacitance, so at the table point CLK to the three copies' outputs at the voter spreads by more than the specification's 2% (hiward:spec:tmrdfrq_copy_spread, whose copies bench is not built yet). The copies' PMOS diffusions of cn and cp at the slice edges set the copy pitch at 11.52 um by HW.SEP (2.530 um between the nearest junctions of two copies), and the cell takes 83 sites, 5.72 times sg13g2_dfrbp_1 against the target of 4.5 (miss:tmrdfrq_1_area). Its CLK to Q at the table point is 1.14 times that of three sg13g2_dfrbp_1 and the kit-built voter through the kit's Liberty at both corners (miss:tmrdfrq_1_delay). doc/datasheets/hiward_tmrdfrq_1.md gives both comparisons with the run that made them.

The register bank's lane hiward_bank_tmr holds eight hiward_tmrdfrq_1 on the filtered data, loading on every clock edge and cleared by rst_n, and drives the output qt.

A cell.toml with a [flop] table (clocked_on, next_state and clear) is characterised by hiward/sequential.py. Clock-to-Q and clear-to-Q are 4 by 4 tables, whose third slew and load are the table point of the other cells. Each input also gets the energy of toggling alone, and leakage is given for each of the 12 held states.

Setup, hold, recovery and removal are 5 by 5 tables over the CLK slew and the slew of D or RESET_B, at 0.0186, 0.0966, 0.174, 0.2517 and 0.3294 ns. These limits bend with both slews, so D, CLK and RESET_B have a max_transition of 0.3294 ns, and STA reads no table beyond its last entry. An entry is the least margin at which Q, loaded with the table point's 64.8 fF, still reaches its value within 10% more than its clock-to-Q delay with 2 ns of margin and stays there. For removal, Q must stay at 0 through the clock edge. hiward/constraints.py writes one ngspice deck for each table. It runs a reference transient for each CLK slew and then searches the entries row by row, each from a prediction of the entries found before it. A search bisects on a lattice of whole picoseconds and widens a bracket that missed, at most six times, so an entry lies less than 1 ps above the limit that its deck finds, whichever bracket it started from. The searches run with a relative tolerance of 1e-3 against the 1e-4 of the delay decks, which takes less than half the time and moves a limit by at most 1 ps either way. Read between its entries as STA reads it, a table stays within 5% or 2 ps of the limit. tests/test_constraint_slews.py checks this with a second simulation of its own at one point between the entries of every table at each corner, and reports/constraint_grid.md gives the dense checks that chose the grid.

The minimum pulse widths of CLK (high and low) and RESET_B (low) are searched the same way with the fastest slew of the grid, and a RESET_B pulse holds when Q falls within 10% more than its clear delay. They are written as scalars, which hold only for such fast edges: with 0.0966 ns edges a CLK high pulse 5% wider than the typical Liberty's does not load Q in time (miss:tmrdfrq_1_pulse_width_slews).

The Verilog model is a sequential primitive with the clear row first, specify delays for CLK and RESET_B, and $setuphold, $recrem and $width checks, which Icarus reads but does not run. Its setup, hold, recovery and removal are the middle entries of their tables, at 0.174 ns of both pins.

The layout generator places slices, each with its own rings in both halves and its own NWell island, and places one slice several times as copies whose nets take the copy's suffix. It refuses copies placed over one another, NWell islands closer than NW.b, junctions of different copies closer than the HW.SEP limit and copy-to-voter routes that differ by more than 0.2 um, and prints the least distance between junctions of different copies among the designed values.

## Hardening deck

`bin/hiward harden CELL.gds [--top NAME]` runs decks/hardening.lvs in KLayout on a cell GDS drawn with the SG13G2 layer numbers, from this library or any other. The deck extracts the sg13_lv and sg13_hv MOS with their nets and measures the rules below on each of them. The limits come from rules/hardening.toml, which the driver passes to the deck, and the driver applies the same table again to the measured values. Without --top, every top cell of the GDS is checked in one run.

| Rule | Measured on each MOS | Limit |
|---|---|---|
| HW.TAP | largest distance from any point of its source or drain to the nearest contact on a tie of its own well (the substrate for NMOS, its own NWell island for PMOS) | at most 2.0 um |
| HW.CNT | contacts on each contacted source or drain; an uncontacted diffusion shared by two gates is an internal stack node and is no finding | at least 2 |
| HW.RAIL | height of the nearest rail of its own well, at its narrowest over the device's span | at least 0.60 um |
| HW.RING | the device lies inside a closed P+ substrate-tie ring (NMOS) or N+ NWell-tie ring (PMOS), and that ring holds contacts; of nested rings, the one with the most tied contacts counts | closed, at least 2 contacts |

The command prints one row per MOS and one line per finding with the rule, the device, the measured value and the limit, and ends with a line that lists the rules that fired. It exits 0 when there is no finding, 1 on any finding, and 2 when the GDS, the top cell or the rule table is missing or cannot be read, when KLayout or the deck fails, when a report section is missing, when a gate is no MOS that the deck knows or gives no extracted MOS, or when the deck finds no MOS at all. It writes build/harden/NAME.json and NAME.csv with every measured value, NAME.lyrdb for KLayout's marker browser (each finding marks the device, and an HW.TAP finding also draws the line from the farthest diffusion point to its nearest tie contact) and NAME.spice with the extracted netlist.

A rail is a labelled Metal1 polygon that carries tie contacts and crosses the cell from one side of its prBoundary to the other (of its Metal1 where there is no prBoundary). A tie contact counts for HW.TAP and HW.RING only when its Metal1 is such a rail or is joined to one in Metal1, so a ring that reaches the supply only through the well is no tie. A cell whose rails carry no label therefore has findings on every MOS. Every region of GatPoly over Activ must be an NMOS or a PMOS by its NWell and pSD and must be extracted as a MOS with a source and a drain, and any other gate makes the deck fail, so that no device is left out of the table unseen.

HW.BAND, HW.NWELL and HW.SEP need redundant copies, which the deck does not identify yet, so they are reported as not applicable, and a cell that has copies is not checked for them. HW.STACK is a netlist rule, checked by `hiward qa`. The deck does not compare the layout with the schematic, because signoff's lvs check does that. Each contact counts as its bounding box, and a tie joined to a rail through Metal2 only is not counted. Ties in isolated P-wells over nBuLay are not told apart from the substrate.

Three planted faults in tests/faults damage the layout generator so that it leaves out tie contacts near one device, one contact of a two-contact node, or 0.3 um of a guard ring. They are [[fault]] entries of signoff/hiward.toml, and each must make `hiward harden` report its own rule and no other. reports/harden_hiward.md holds the deck's figures for the library's cells and reports/harden_sg13g2_stdcell.md the findings on the kit's cells, each from a named run.

## Netlist QA

`bin/hiward qa NETLIST [--top NAME]` reads a flat SPICE netlist into a networkx graph of MOS and nets and checks the circuit rules of rules/hardening.toml. It reads M lines, the X-line MOS form that ihp-hdl21 writes, the kit's CDL and the netlist that `signoff extract` writes to build/extracted/CELL.spice. Capacitors and the kit's antenna diodes are skipped, and an instance of any other subcircuit is an error, because the command does not flatten a hierarchy. Without --top, every subcircuit of the file is checked. The command imports networkx, so run it with build/venv/bin/python where the system's Python lacks it.

The netlist is first reduced to gates. MOS that share a source or drain net are merged into one gate, so a transmission gate or a clocked inverter belongs to the gate that it drives, and merging stops at the supplies (every bulk net) and at the cell's inputs. The inputs come from the netlist's *.PININFO lines, from --inputs, or from cells/NAME/cell.toml for the library's own cells. A storage loop is an elementary cycle of the graph in which an edge runs from a gate to every gate whose MOS its nets control. A MOS whose gate joins its own source or drain is a diode or a load and closes no loop. The loops are listed with the nets that carry them and are not findings.

| Rule | Measured on each gate | Limit |
|---|---|---|
| HW.STACK | MOS of one kind in series from a supply or a signal net to another signal net, through nets that connect only channels of that kind and are no port and control no gate | at most 3 |

The command prints a line per cell with its gate count, its deepest NMOS and PMOS stack and its loops, and one line per finding that names the stack's devices from the supply, NMOS first. It exits 0 when there is no finding, 1 on any finding, and 2 when the netlist is missing or cannot be read, the top cell is absent, a cell has no port directions, the rule table cannot be read, no MOS is found at all, or a loop or path search passes its count limit. --out writes every figure as JSON. QA.ISO and QA.VOTE need redundant copies, which the command does not identify yet, so they are reported as not applicable.

`make` runs the command on netlists/CELL.spice and build/extracted/CELL.spice of every library cell, and any finding stops the build. reports/qa_sg13g2_stdcell.md gives the stacks over the limit and the storage loops of the kit's cells, and compares the cells with loops with those that have a ff, latch or statetable group in the kit's Liberty.

## Tools

The following tools must be on PATH. PDK_ROOT must name the folder that holds ihp-sg13g2, and FLOW_HOME the flow folder of OpenROAD-flow-scripts.

| Tool | Used for |
|---|---|
| signoff | the sign-off checks |
| OpenROAD-flow-scripts with openroad, sta and yosys | the register bank |
| ngspice | characterisation and the study benches |
| KLayout | layout, abstracts and the hardening decks |
| Magic | extraction, which signoff runs |
| Icarus Verilog | the register bank testbench and the Verilog models |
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
| reports/constraint_grid.md | the dense constraint searches of hiward_tmrdfrq_1 that chose its grid and max_transition, and the simulator settings of the searches |
| reports/block.md | instances, area, wire length, slack and flow time of the register bank, from a named run |
| reports/harden_hiward.md | hardening figures of the library's cells and the deck's run time, from a named run |
| reports/harden_sg13g2_stdcell.md | hardening findings on the kit's sg13g2_stdcell cells and the deck's run time, from a named run |
| reports/qa_sg13g2_stdcell.md | series stacks over the limit and storage loops of the kit's sg13g2_stdcell cells, from a named run |
