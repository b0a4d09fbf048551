Design review findings
======================

The plan of the first release was reviewed before design work began and was read a second time against the specification. A third round followed the change to both half rows. Every fault that these rounds found is listed below with the case that fails, the fix now in the plan and the test or run that covers it. Rows D1 to D9 come from the first round, D10 and D11 from the second, D12 from the layout of the first cell and D13 and D14 from the review of the half-row change. Rows D15 to D21 come from a round on the hardening deck, which read its issue and the plan and ran probe layouts through the built deck. Rows D22 to D26 come from a review of the TMR flip-flop and the copy rules, which worked their budgets and geometric limits with numbers from the kit's LEF and CDL, the generator's constants and Magic's SG13G2 capacitances. Row D27 comes from the characterised TMR flip-flop, and D28 from probes of the filter in the register bank and of the flip-flop's copies. Where the part that a row covers is not built yet, the row names its entry in signoff/pending, which stays there until the part is built and passes.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - A rail widened to 0.60 um right up to the side edge leaves a Metal1 notch narrower than M1.b against the rail strap of sg13g2_decap_4 and 12 other kit cells.
     - high
     - The rails keep the kit's 0.44 um within 0.18 um of each side edge, and HW.RAIL is measured over the device's span.
     - signoff's abutment check, with sg13g2_decap_4, sg13g2_decap_8, sg13g2_tiehi, sg13g2_buf_2 and sg13g2_and2_1 named in ``abuts`` of signoff/hiward.toml. The register bank of block/ is routed with the platform's fill cells, sg13g2_decap_4 and sg13g2_decap_8 among them, and signoff's routed check runs the kit's DRC on its GDS. reports/block.md counts the decap cells that touch a hiward cell in its run.
   * - D2
     - In hiward_tmredfrq_1 a trace from a voter input runs through the voted feedback into every copy, and clocked feedback hides the storage loop of a flip-flop, so copies and sensitive nodes are found wrong.
     - high
     - The netlist is reduced to gates by merging channel-connected devices, copies are what remains connected once supplies, cell inputs, voters and voter outputs are removed, and a voter input with no storage loop behind it makes QA exit 2.
     - The gate reduction and the loop search: tests/test_qa.py, test_clocked_feedback_latch_loop_is_found (latches closed by a clocked inverter and by a transmission gate), test_merging_stops_at_cell_inputs and test_kit_flip_flop_loops_are_its_latches (sg13g2_dfrbp_1 against its CDL). ``make`` runs netlist QA on hiward_tmrdfrq_1, which reports its six storage loops and no HW.STACK finding. QA.ISO, QA.VOTE, the enable variant and the tied-input fault are not built yet: plan:qa:qa_iso, plan:qa:qa_vote, plan:fault:qa_vote, plan:cell:hiward_tmredfrq_1.
   * - D3
     - A strike on one voted net that feeds all three multiplexers of hiward_tmredfrq_1 just before a clock edge loads the wrong value into every copy.
     - high
     - Each copy has its own feedback voter and its own DE buffer, and Q is buffered from the first feedback voter.
     - Spec row tmredfrq_copy_strikes, which strikes 100 ps before a clock edge with DE low, and the critical-charge map of the voter nodes. Not built yet: hiward:spec:tmredfrq_copy_strikes, plan:study:strike_tmredfrq, plan:study:critical_charge_map.
   * - D4
     - A latch model of hiward_tgg_1 expects a rise on A alone to reach X at A = B = 0, which the C-element holds, so the logic or arcs check fails.
     - high
     - The cell is modelled as a C-element (Liberty statetable or signoff ``vectors``, a Verilog UDP) with arcs A to X and B to X only, and the model is run through ``signoff run --only logic,liberty,arcs`` on the schematic before layout.
     - signoff's logic, liberty and arcs checks on hiward_tgg_1, first on its schematic and then in the library; tests/test_characterise.py (the C-element's arcs, statetable and held states) and tests/test_verilog.py (its primitive in Icarus).
   * - D5
     - Characterisation at the kit's table sizes and a full critical-charge search on every node at both corners take many hours on two cores, far beyond the CI time.
     - high
     - Smaller tables and bounded searches keep characterisation and the study benches within their run budgets, and the full critical-charge map moves to ``make study`` outside CI.
     - The characteriser prints its run count, and reports/ci_time.md records the run counts and wall times of CI on eight and on two cores for hiward_maj3_1. The budgets of the cells still to come are measured as each is built.
   * - D6
     - A HW.TAP fault that moves a tie far enough to miss the limit also opens the guard ring, so HW.RING fires as well and the fault is not caught by its own rule alone.
     - medium
     - HW.TAP is measured to the nearest tie contact, the fault removes only the nearby tie contacts and leaves the ring closed and contacted elsewhere, and HW.RING asks for two contacts on each ring.
     - The HW.TAP fault tests/faults/hw_tap_contacts.patch, run by signoff's faults check (entry hw_tap, which must print 'rules: HW.TAP.'). On the planted layout, tests/test_harden_faults.py checks that the device's ring stays closed with at least two contacts and that no tie contact is left within 2.02 um of the device.
   * - D7
     - The Verilog path delay of hiward_filter1_1 is longer than pulses that the circuit passes, so gate-level simulation swallows them.
     - medium
     - Liberty keeps the delay and adds a min_pulse_width on A equal to the threshold, and the Verilog rejects pulses by PATHPULSE$A$X set to the threshold.
     - signoff's arcs check notes the min_pulse_width of hiward_filter1_1 as not simulated, because a buffer has no input sequence that shows it, so tests/test_filter_pulses.py stands in: it drives the extracted filter at both corners with pulses 5% under and 5% over each Liberty threshold. tests/test_pulse_width.py runs the same two pulses through the committed Verilog model in Icarus. The narrow pulse is rejected, but Icarus 13.0 ignores PATHPULSE$ and rejects the wide pulse by the path delay, so that case is listed as miss:filter1_pathpulse_icarus. Not built yet: plan:cell:hiward_filter2_1, plan:cell:hiward_filter3_1.
   * - D8
     - Copy routes of unequal length and a mirror majority gate, which loads C less than A and B, spread the copies' clock-to-Q beyond the limit.
     - medium
     - Routes to and from the copies are matched in length, and every voter is load-symmetric, with three two-high stacks AB, BC and CA.
     - The stack test in tests/test_netlist.py holds the schematic of hiward_maj3_1 to three two-high stacks. tests/test_loads.py holds the input capacitances of A, B and C in its Liberty to within 0.1 fF of each other, and fails on the drawn cell, whose Metal2 of A couples to the inner node Y (miss:maj3_1_input_loads). The spread itself is not measured yet: hiward:spec:tmrdfrq_copy_spread, hiward:spec:tmredfrq_copy_spread.
   * - D9
     - A tap cell drawn only as ties extracts to no devices, so its leakage bench reads zero whatever is drawn and cannot fail.
     - medium
     - hiward_tap_1 carries MOS decoupling capacitors, its bench measures the capacitance and leakage from VDD to VSS, and its taps are proved by the hardening decks.
     - Spec rows tap_capacitance and tap_leakage. Not built yet: hiward:spec:tap_capacitance, hiward:spec:tap_leakage, plan:cell:hiward_tap_1, plan:study:tap.
   * - D10
     - HW.SEP measured only nets on storage loops. Copy 1's slave node 1.2 um from copy 2's reset buffer lets one particle flip copy 1 and reset copy 2, so two copies outvote the third and HW.SEP reports nothing.
     - high
     - A sensitive node is any net of a copy whose disturbance can change what it stores: its storage loops, its own clock, reset and enable buffers, its multiplexer and the output of a feedback voter that feeds it alone. The HW.SEP row of rules/hardening.toml states this definition.
     - A case in tests/cases with a reset-buffer junction 1.2 um from another copy's storage node, which HW.SEP must flag, and HW.SEP on both TMR cells. Not built yet: plan:deck:hw_sep_buffer_nets.
   * - D11
     - hiward_tmrdfrq_1 has no enable, so the next clock edge reloads D into every copy. A quiet strike that upsets two copies leaves Q wrong for the rest of the cycle, yet a flip counted only after that edge is never seen.
     - high
     - The bench holds D at the stored value. A flip is a Q that differs from the stored value 1 ns after the strike with no clock edge in between, or after the next edge, and quiet strikes are placed at least 1.5 ns before that edge.
     - The strike bench of hiward_tmrdfrq_1 with a planted double upset (two copies struck together) that must count as a flip. Not built yet: plan:study:quiet_strike_flip, plan:study:strike_tmrdfrq, hiward:spec:tmrdfrq_copy_strikes.
   * - D12
     - hiward_maj3_1 drawn with all 14 devices in the lower half row needs 15 sites and 54.4 um2, 1.76 times a voter of kit cells, and a TMR flip-flop cannot be drawn that way at all.
     - high
     - Cells fold over both half rows, each half in its own rings, and signals cross under the middle rail in GatPoly through a gap in the NWell tie strip, outside every ring.
     - hiward_maj3_1 folded into 13 sites (47.17 um2), with signoff's drc, abutment, lvs and routed checks, and block/place_under_stripe.tcl, which fixes one voter of the register bank with its crossing under a VDD stripe of TopMetal1.
   * - D13
     - Two TMR copies at the same x in different halves share one NWell band and one ring side, and their PMOS drains lie 0.96 um apart.
     - high
     - Each copy is a vertical slice over both halves in its own NWell island, and slices keep 0.62 um between islands and 2.5 um between junctions.
     - The layout generator draws each copy of hiward_tmrdfrq_1 as a vertical slice with its own rings and NWell island, refuses copies over one another, islands closer than NW.b and junctions of different copies closer than 2.5 um (tests/test_layout.py), and prints the least distance, 2.530 um. HW.NWELL, HW.BAND and HW.SEP in the layout deck and the NWell-merge fault are not built yet: plan:deck:hw_band, plan:deck:hw_nwell, plan:deck:hw_sep_buffer_nets, plan:fault:hw_nwell.
   * - D14
     - A poly channel between a PMOS ring and the rail band does not fit in a half row built from the kit's minimum values.
     - medium
     - Crossings run only in columns outside the PMOS rings of both halves.
     - tests/test_layout.py, test_crossing_just_within_gat_d_of_a_ring_is_refused and test_crossing_through_a_device_strip_is_refused, and the folded hiward_maj3_1 in signoff.
   * - D15
     - HW.RAIL took the Metal1 over the tie contact nearest to the device. Two contacts on the side of the P+ ring of hiward_maj3_1, strapped to the rail, made that metal a vertical strap and HW.RAIL read 0 um on a clean cell.
     - high
     - The rail is a labelled Metal1 polygon over tie contacts that crosses the cell from side to side, and the band of it nearest to the device is measured over the device's span. Supply Metal1 that widens the rail over the whole span of a device, or a second full-width band of supply Metal1 over tie contacts nearer to the device, counts as its rail, as the rule measures the rail over the device's span.
     - The case side_strap of tests/cases/harden_draw.py in tests/test_harden.py.
   * - D16
     - A closed, contacted P+ ring joined to nothing but the substrate counted as a tie: HW.TAP read 1.115 um and HW.RING closed with four contacts, where the nearest tie on the rail was 2.084 um away.
     - medium
     - A tie contact counts for HW.TAP and HW.RING only when its Metal1 is a rail or is joined to one in Metal1.
     - The cases floating_ring and unlabelled_rail in tests/test_harden.py.
   * - D17
     - A GDS whose PMOS lost their NWell or pSD lost those devices from the table unseen, and the deck passed on the NMOS left.
     - medium
     - Every region of GatPoly over Activ must be an NMOS or a PMOS, or the deck fails and `hiward harden` exits 2.
     - The case pmos_without_well in tests/test_harden.py.
   * - D18
     - An output folder that could not be made raised an exception, and `hiward harden` exited 1, the status of a finding.
     - low
     - Every error and crash exits 2.
     - test_out_dir_that_is_a_file_exits_2 in tests/test_harden.py.
   * - D19
     - HW.BAND, HW.NWELL and HW.SEP are reported as not applicable on every GDS, so a TMR cell from another library passes without them.
     - medium
     - None yet, because copies are found by the netlist QA. The driver says that a cell with copies is not checked for them, and the README says so too.
     - HW.BAND, HW.NWELL and HW.SEP on the TMR cells. Not built yet: plan:qa:qa_iso, plan:deck:hw_band, plan:deck:hw_nwell, plan:deck:hw_sep_buffer_nets, plan:deck:hardening_drc, plan:fault:hw_nwell.
   * - D20
     - The deck measures only the MOS of the cell it is given, so nothing proves that hiward_tap_1 taps the kit cells beside it.
     - low
     - A case with a kit cell abutting hiward_tap_1, measured as one top cell, comes with the tap cell.
     - Not built yet: plan:cell:hiward_tap_1.
   * - D21
     - The deck time grows with the cell's width: hiward_maj3_1 tiled into one cell of 280 MOS took 8.5 s, close to the 10 s budget for one cell.
     - low
     - Tie contacts that cannot be nearest to a device are dropped before the HW.TAP search, which brought that cell to 7.4 s. The times of the library's cells are recorded in reports/harden_hiward.md.
     - reports/harden_hiward.md, from each run of `make harden-report`.
   * - D22
     - A TMR area target of 3.5 times sg13g2_dfrbp_1 lies below an unhardened TMR register built from kit cells. Counted with the generator's rules, a lean copy needs about 16 sites and the cell about 66 sites.
     - high
     - The target is at most 4.5 times sg13g2_dfrbp_1, and wider NMOS that hold two stacked contacts are the first lever.
     - The area row of the TMR datasheet with its ratio and run. hiward_tmrdfrq_1 takes 83 sites, 5.72 times sg13g2_dfrbp_1, and misses the target: miss:tmrdfrq_1_area, held by tests/test_tmr_targets.py.
   * - D23
     - After channel-connected merging, the mirror voter is a minority gate and an inverter, a transmission gate on D joins the copies, and the Q buffer becomes a fourth part, so QA finds no voter or the wrong copies on a correct cell.
     - high
     - A voter is the majority or its complement with the inverters and buffers that only it drives, merging stops at the cell's inputs, and a loop-free part hanging only on voter outputs is an output stage.
     - Netlist QA cases with both voter shapes, a transmission-gate input and a buffered Q. Not built yet: plan:qa:qa_iso, plan:qa:qa_vote.
   * - D24
     - A fold of hiward_maj3_1 into 12 sites with inputs within 0.1 fF cannot be drawn, because Y must cross and the wider half grows to 13 or 14 sites.
     - medium
     - The target is 13 sites with the stacks in one half and only Y crossing, with inputs within 0.3 fF.
     - tests/test_loads.py, which holds A, B and C of the committed Liberty within 0.3 fF, tests/test_layout.py and the datasheet of hiward_maj3_1.
   * - D25
     - Two by two constraint tables on the TMR cells take the library's characterisation past its time budget on two cores.
     - medium
     - Each TMR constraint table is searched in one deck on a picosecond lattice from predictions (D27), and tables stay two by two for cells without copies.
     - The characteriser's printed run and transient counts and reports/ci_time.md, where hiward_tmrdfrq_1 takes 19 runs per corner. Not built yet: plan:cell:hiward_tmredfrq_1.
   * - D26
     - Strike benches with one strike per run on every node of both TMR cells at two corners take CI past 60 minutes once extracted.
     - medium
     - Each run holds four strikes, each after the cell has settled, and the full map stays in ``make study``.
     - reports/ci_time.md with the study benches' run count and time on two cores. Not built yet: plan:study:strike_tmrdfrq, plan:study:strike_tmredfrq, plan:study:critical_charge_map.
   * - D27
     - One-entry TMR constraints held at every slew: at a 0.6 ns clock, the 75 ps hold of D falling let Q take the new value.
     - high
     - 5 by 5 tables to a 0.3294 ns max_transition, searched to 1 ps.
     - tests/test_constraint_slews.py
   * - D28
     - Filter thresholds lack conditions: in the bank at the slow corner, a high pulse under 400 ps misses X. Equal-length copy routes differ in capacitance.
     - medium
     - Stated in the README, the first also in the datasheet.
     - No test; hiward:spec:tmrdfrq_copy_spread.
