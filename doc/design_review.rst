=======================
bulksense design review
=======================

1 Basis
=======

The plan of the library (the architecture) has been checked against the specification four times. The first check gave the findings R1 to R11 of the design review of the architecture, section 2, and the plan was changed for each of them. The second gave six cases (Cases from a second review of the plan), entered here as S1 to S6. The third read the sensing window of the sensor and gave W1 to W5 (the design review of the architecture, section 4), entered in section 5 with W6, a gap on the sensor's supply found in the project's own documents. The fourth read the solver's grid and slices and gave G1 to G5 (the design review of the architecture, section 5), entered in section 6. The routing that replaced the plan's windows was read against the plan after it was built, by running its cells and the latch slice, and gave N1 to N4, entered in section 7. The plan by negotiated congestion that routes bl_pbbics was read against the plan before it entered the solver, by running its trial code on bl_pbbics and the latch slice, and gave P1 to P6, entered in section 8. No case of the second check was simulated when it was filed. Each one was worked here against the plan's own numbers, and the working is given in section 4.

The library is built in the order of the architecture, section 11. The parts named in the tables below are listed here.

.. list-table::
   :header-rows: 1
   :widths: 6 64 30

   * - Step
     - Part
     - State
   * - 1
     - the template and the first cells (row template, rule module, primitives, LEF writer, bl_inv_1, bl_tapmon and the library's signoff configuration)
     - built
   * - 2
     - the placement and routing solver with its checker
     - built for single-height cells; double height and the flip-flop's slices not built
   * - 3
     - the characteriser and the first Liberty, Verilog and datasheets
     - built for combinational cells with one output; constraint tables of sequential cells not built
   * - 4
     - the sensor and its benches
     - built (bl_pbbics and bl_wellcap drawn, the ten-inverter chain and the fifty-inverter bank in schematic); the 50 ps row misses one strike at ss
   * - 5
     - the solver's grid and routing for cells of the sensor's size, bl_pbbics and bl_wellcap drawn
     - built for bl_wellcap and bl_pbbics, with bl_inv_1 and bl_tapmon solved again; the latch slice's routing does not close
   * - 6
     - the first routed block
     - not built
   * - 7
     - the DICE flip-flop and its critical-charge study
     - not built
   * - 8
     - the shift register in the block
     - not built
   * - 9
     - the full strike study
     - not built
   * - 10
     - the second stage of cells and the fast corner
     - not built

A test that belongs to a later part is named with that part and has not been run. Every item not built stands on the pending list.

2 First review
==============

The findings of the first review are given below with the project's fix and the test or run that covers each.

.. list-table::
   :header-rows: 1
   :widths: 5 31 10 27 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - An analog configuration with only tt and ss is refused by ``signoff validate``, which needs a typical corner and two extremes. The strike structures could not have been signed off at all.
     - blocks
     - The strike structures carry tt, ss and ff from their first version. Rows that the specification names at typical and slow carry corners tt and ss with that reason.
     - ``signoff validate`` on every configuration and limits file, the first stage of CI. signoff/strike_chains.toml carries tt, ss and ff and is validated and run whole in CI (bulksense sensor study, section 5).
   * - R2
     - The tapmon fault pointed at a detection row over both profiles. That row already fails on the clean design (50 ps pulses at ss), so the fault could not turn a pass into a fail.
     - blocks
     - One detection row per profile. The fault's second entry targets the double-exponential row, and no fault points at a pending row. Struck and probed nets carry top-cell labels.
     - Both entries of tapmon_bulk_to_vdd caught by signoff's faults check. Belongs to the sensor and its benches, not run yet.
   * - R3
     - The spacing fault could not make DRC fail. On a fixed track pitch a looser spacing constraint moves nothing, and where it did move a wire the checker stopped the build before any GDS was written.
     - blocks
     - The track pitch comes from the rule table. The generator writes the GDS first, and check-layout is a make target of its own. The fault has two entries, one on drc and one on check-layout, which must print M1.b.
     - Both entries of solver_spacing_loose in signoff/bulksense.toml, caught by signoff's faults check (drc reports M1.b in bl_inv_1, and check-layout prints M1.b). tests/test_faults.py applies the patch to a copy and shows that bl_inv_1's GDS differs from the clean build while the rule table does not.
   * - R4
     - A strike on the flip-flop's inverted-reset net reaches X1 and X3 at once. In the toy DICE ring of the design review of the architecture, section 2, 60 fC on that net flipped the latch while each storage node alone held.
     - degrades (hardening)
     - The two members of a pair are reset from two separate inverted-reset nets, and clock nets that write both members are split the same way. Every internal net is struck.
     - The critical-charge bench over every internal net, both stored values and both clock phases, up to 200 fC (row dice_single_node_upsets). Belongs to the DICE flip-flop and its critical-charge study, not run yet.
   * - R5
     - The link-cut fault flipped Q for one link, node and stored value only, and a link cut in the layout alone broke LVS against the hand-written CDL.
     - blocks
     - The patch cuts the slave's restoring PMOS of the node that Q is buffered from, in the recipe and the CDL together. The bench strikes that node while it stores the value that only this device restores.
     - dice_link_cut caught, with the run log showing Q flipped. Belongs to the DICE flip-flop and its critical-charge study, not run yet.
   * - R6
     - Characterisation alone needed about 96 core-minutes and the studies had no stage, so CI on 2 cores would take far more than 60 minutes, and on 8 cores it would approach that once the fast corner lands.
     - blocks
     - Budgets in core-minutes from measured unit costs, studies included, 240 core-minutes in all. Rule cases share one deck call, constraint tables are 4 by 4, searches are seeded and bounded by run counts, and many points share one ngspice process.
     - Every CI stage prints its wall and CPU time, from the first part on. The rehearsal under ``taskset -c 0,1`` ran the first part's CI in 81.7 s, the CI with the first characterisation at tt and ss in 411.0 s, and the CI with the strike structures judged on their schematics in 1814.3 s (bulksense risks and outcomes, section 2.2). Characterising bl_inv_1 costs about 53 s of CPU for both corners (bulksense characterisation, section 6). It is run again at each step, and its time stands on the pending list whenever it is not under 60 minutes.
   * - R7
     - Optimal solves with a lexicographic objective cannot close on the flip-flop (about 52 devices and tens of thousands of routing variables) under a count limit on one worker, so the central cell would never build.
     - blocks
     - Satisfaction solves, with the width searched upward and spans bounded by constraints. INFEASIBLE is a proof that moves the search on. The flip-flop is solved in slices.
     - tests/test_solver_size.py builds a 52-device DICE-like flip-flop netlist unsliced under half the CI limit. It does not close, because the width search cannot prove the narrowest widths infeasible, and it stays in as a listed miss (todo:solver:unsliced_52). The test of the slices themselves belongs to the DICE flip-flop and has not been run.
   * - R8
     - The kit's Magic extraction rules carry no NWell-to-substrate capacitance, so sensitivity thresholds come out optimistic by about 10 to 40% on the ten-inverter chain.
     - degrades (main figure)
     - The drawn NWell area and perimeter of each island become a stated junction element on BULK, with low and high values and their source, and the worse result is reported. The hand calculation is Q = (C_W + C_F)(VDD - V_trip).
     - tests/test_wellcap.py measures the merged NWell of drawn rectangles. Every strike bench carries the junction as a stated element with its low and high values, and the sensitivity is found with both (bulksense sensor study, sections 2.2 and 5.2). The well's drop under the sensitivity charge is compared with Q / C by hand in section 7 of that study. The drawn islands' own outline waits for the drawn structures (todo:study:well_junction).
   * - R9
     - DICE pair members placed in different rows of the double-height cell sit 0.7 to 1.2 um apart in one NWell band, and a span objective pulls them into one column.
     - degrades (hardening)
     - D_pair = 3.0 um between any drain diffusions of the two members, NMOS and PMOS alike, stated once in the rule module. Pair members stand at opposite ends of the cell.
     - A drawn pair across the middle rail must measure 0.7 to 1.2 um and fail, and the built cell must meet D_pair (row dice_pair_spacing). Belongs to the DICE flip-flop and its critical-charge study, not run yet.
   * - R10
     - A LEF written from labelled metal turns every inner label into a pin that the CDL lacks, so either a fault bench is void or lvs, lef and liberty fail on the clean build.
     - blocks
     - Ports are drawn on the pin purpose only, and inner nets get text-only labels (8/25, 10/25). The LEF takes its pins from the pin purpose and the port list.
     - The unit tests test_lef_pins_equal_cdl_ports and test_committed_lef_pins_equal_cdl_ports hold each LEF's pins equal to its CDL ports, and a LEF with an extra pin fails (tests/test_cells.py). The solver gives every inner net a text label on 8/25, which the net check of check-layout needs. bl_inv_1 and bl_tapmon have no inner net. That both layout faults are caught and not void belongs to the sensor and its benches and to the DICE flip-flop, not run yet.
   * - R11
     - The false-flag row had no structure that makes its pattern, because chains cancel their own well currents. Ten parallel inverters falling together put about 3.7 fC into the well within 35 ps (the design review of the architecture, section 2), so fifty come close to the 50 ps detection charge.
     - degrades
     - Banks of 10, 30 and 50 parallel inverters in islands, judged at all three corners. A strike on a bank must still raise FLAG_OUT.
     - The fifty-inverter bank at tt, ss and ff at both rates, and its strike row bank50_strike_seen (bulksense sensor study, section 5.3). Its droop at tt is compared by hand with fifty outputs' charge over the summed well capacitance in section 7 of that study. The banks of 10 and 30 inverters are not built (todo:study:normal_banks).

3 Second review
===============

The cases of the second review are given below with the outcome of working each against the plan. S2, S4 and S6 fall in the sensor and its benches, which are built in schematic, and their state is given. The others fall in parts not built yet, and the rule that each sets for its part is given in the fix column and stands on the pending list.

.. list-table::
   :header-rows: 1
   :widths: 5 27 7 9 27 25

   * - No.
     - Failing case
     - Holds
     - Severity
     - Fix, or reason for none
     - Covered by
   * - S1
     - A particle that lifts one DICE node through its off PMOS and pulls the next node of the ring down through its off NMOS flips the latch. Only X1/X3 and X2/X4 are spaced, so adjacent nodes can stand 0.7 um apart while dice_pair_spacing passes.
     - yes
     - degrades (hardening)
     - None yet, the flip-flop is not built. Rule for it: the four adjacent pairs (X1/X2, X2/X3, X3/X4, X4/X1) are sensitive pairs as well, in the placer's D_pair constraint, in the spacing measurement and in the rule on shared clock and reset nets.
     - Adjacent pairs struck together with opposite polarities in the critical-charge bench, and dice_pair_spacing measured over all six pairs. Belongs to the DICE flip-flop and its critical-charge study, not run yet.
   * - S2
     - The 50 mV droop of a fifty-inverter bank needs about 8 fF of well per inverter. With that well, a 50 ps strike at the SET threshold moves FLAG_B too little to trip the plan's latch.
     - yes
     - blocks (sensor)
     - Well capacitance in bl_wellcap, and a sensing stage ahead of the latch (bulksense sensor study, sections 1 and 2). The droop and false-flag rows are met at every corner on the schematic. The 50 ps row misses one strike at ss (the last inverter at its SET threshold), so the rule stands: the sizing is drawn as it is, and the row stays on the pending list with three recorded attempts (section 8 of that study).
     - The chain and bank benches of signoff/strike_chains.toml on the schematic, in CI. The extracted structures belong to the drawn strike structures.
   * - S3
     - The island's P+ ties reach VSS only through the substrate, and neither LVS nor LU.b can tell. Beside a VSS rail shared by two stacked islands, the nearest tie that metal joins to VSS is a row pair or more away.
     - yes
     - degrades (latch-up)
     - None yet, islands are not built. Rule for the first routed block: in islands without nBuLay, VPW is joined to the VSS rail in metal at every tapmon position, by a tapmon variant or a strap cell, and the join is checked with substrate connectivity left out.
     - A connectivity check from each island tie to VSS without the substrate, beside LU.a and LU.b in the routed block. Belongs to the first routed block, not run yet.
   * - S4
     - The reset row reads FLAG_OUT only while RESET_N is low. A reset device that lifts FLAG_B part way against M7 clears FLAG_OUT but not the latch, and FLAG_OUT returns when RESET_N rises.
     - yes
     - degrades (reset)
     - The reset bench releases RESET_N after 1 ns and prints no value if FLAG_OUT rises again before a second strike 4 ns later or if that strike is not flagged within 10 ns. The case was met in the second sizing of the sensor, where M5 alone could not clear FLAG within the 1 ns and the latch set itself again on release. RST now clears FLAG through M28 (bulksense sensor study, section 8).
     - Row chain10_reset_clear at tt, ss and ff, in CI.
   * - S5
     - The upset bench keeps D at the stored value, so a strike that opens write devices rewrites that same value. A clock net that writes several nodes can ship with a count of 0.
     - yes
     - degrades (hardening)
     - None yet, the flip-flop is not built. Rule for its bench: every net is struck with D equal to the stored value and with D opposite to it, set after the capturing edge, for both stored values and both clock phases.
     - The critical-charge bench (row dice_single_node_upsets). Belongs to the DICE flip-flop and its critical-charge study, not run yet.
   * - S6
     - The detection rows do not say which inverter is struck. A strike near the chain's input needs more current for an SET than a strike on the last inverter, while the sensor's threshold hardly moves, so an SET from the last inverter can go unflagged.
     - yes
     - degrades (main figure)
     - The chain bench strikes every off PMOS at both input levels, finds each position's SET threshold, counts the misses over all positions and reports the least threshold. The last inverter is the weakest position at tt and ss for both profiles.
     - Rows chain10_unflagged_sets_dexp and chain10_unflagged_sets_p50 on the schematic, in CI. The thirty- and fifty-inverter chains belong to the full strike study, not run yet.

4 Working of the second review
==============================

4.1 S1, adjacent DICE nodes
---------------------------

The working uses the ring of the case, in which node Xi has its PMOS gated by X(i-1) and its NMOS gated by X(i+1), storing 0101. A node at 0 can only be lifted (charge collected by its off PMOS drain) and a node at 1 only pulled down (by its off NMOS drain). Lifting X1 and pulling X2 down turns off both devices of X1 and both of X2, so the two struck nodes keep their wrong values. X3 and X4 each have one device on that is driven by a struck node and one driven by the other unstruck node. Whichever of them gives way first, the loop through X3 and X4 completes the change to 1010, whatever the ratio of NMOS to PMOS strength.

With 0101 stored, X3 lifted with X4 pulled down flips the latch in the same way. X2 pulled down with X3 lifted, or X4 pulled down with X1 lifted, leaves the two unstruck nodes floating at their right values, and the struck nodes recover. With 1010 stored the flipping pairs are X2/X3 and X4/X1. Every adjacent pair is therefore sensitive in one of the two stored values, as the off PMOS drain of Xi beside the off NMOS drain of X(i+1). In the kit inverter the NMOS and PMOS diffusions are about 0.75 um apart, so one particle track can reach both drains.

The architecture, section 3.5, and the row dice_pair_spacing name only X1/X3 and X2/X4 as pairs, so the case holds.

.. note::

   **Schematic run (S1).** The run is reported in the review case runs, section 2. In a schematic DICE core at tt, lifting X1 and pulling X2 down together flipped the latch from 11.5 fC, while X1 and X3 lifted together (the pair the plan spaces) needed 32.7 fC and no single node flipped up to 200 fC. Every adjacent pair flipped at 11.5 fC in one of the two stored values, so the run agrees with the working above.

4.2 S2, well droop against 50 ps detection
------------------------------------------

Fifty outputs falling together take about 50 x 0.4 fC = 20 fC from the well within one edge. The path from VDD through M8 and M2 is weak by design, so this charge comes first from the well capacitance. The runs of the architecture, section 3.3, used 20 fF on ten inverters (2 fF per inverter), which gives the fifty-inverter bank about 100 fF and a droop of about 200 mV, four times the limit of bank50_well_droop. Holding 50 mV needs 400 fF, or 8 fF per inverter. The case's arithmetic is right. At a 50 mV droop, 100 fF gives only 5 fC, and if the sensor were to supply the other 15 fC within a 30 ps edge, it would need 500 uA at a 50 mV drop, a path of about 100 ohm, and a 232 uA strike (the lowest SET threshold of section 3.3) would then move FLAG_B by only about 23 mV.

With 8 fF per inverter the ten-inverter island has 80 fF. A 50 ps strike at the tt SET threshold (438 uA) carries about 22 fC and lowers FLAG_B by at most 22 fC / 80 fF = 0.27 V, less with C_F. In the runs of section 3.3 FLAG_B stopped near 0.64 V at ss without a trip, a drop of 0.44 V, so the plan's latch needs a larger drop than that well allows. The droop of a bank of N inverters is N x 0.4 fC over N times the well per inverter, so a smaller island does not lower it, and a smaller well per inverter raises it. The case holds.

A sensing stage that trips at a drop of 0.15 V leaves a narrow window. The well must then lie between 8 fF per inverter (droop) and about 22 fC / 0.15 V / 10 = 15 fF per inverter less the FLAG_B share (detection at tt), or about 12 fF at ss, where the 50 ps SET threshold of 363 uA carries about 18 fC. The switching charge is largest at ff, which narrows the window further.

.. note::

   **Schematic run (S2).** The run is reported in the review case runs, section 3. A schematic bank of fifty inverters at tt drew 17.4 fC from the well (0.35 fC per falling output, below the 0.4 fC assumed here). With 2 fF of well per inverter the well drooped 123 mV with no path to VDD and 58 mV even through 100 ohm, and with 8 fF per inverter it stayed within 40 mV. The bank's own PMOS devices add about 40 fF to the well, so the droop is below Q / C_W. The droop part of the case holds with somewhat smaller figures, and the detection part needs the sensor.

4.3 S3, island ties and VSS
---------------------------

bl_tapmon ties the p-side to the VPW track and has no tie to a rail (the architecture, section 3.2), bl_wellbreak carries no track (section 2.4), and the join of VPW to VSS is left to the substrate (section 2.3). A single island inside the core keeps such ties close, because its outer VSS rails are shared with the neighbouring rows, whose kit cells tie the substrate under that same rail. Where two islands are stacked on the pairs (0,1) and (2,3), the VSS rail at y = 7.56 um has island cells on both sides. The nearest tie that metal joins to VSS is then under the next VSS rail that borders kit cells, 7.56 um away in this stack. In islands wider than 40 um it is more than 20 um away for three stacked pairs at a core edge, or six within the core. The plan sets no bound on stacking.

The kit's LVS joins VPW to VSS through the substrate, and LU.b counts the P+ ties of bl_tapmon as ties, so neither check can see a tie that metal does not join to VSS. Strike current into the substrate then lifts the local p-side over a longer path than the latch-up rules assume. The case holds, with the distance set by the stack. Without nBuLay, VPW and VSS are the same substrate already, so a metal join changes no net of the netlist.

4.4 S4, reset and re-arming
---------------------------

After a detection FLAG is high and the strong M7 holds FLAG_B low. The reset PMOS, from VDD to FLAG_B, must lift FLAG_B past the switching point of M5 and M6, which the plan sets near VDD (strong M6, weak M5). An output inverter of ordinary sizing switches near mid-supply, so FLAG_OUT falls as soon as FLAG_B passes VDD / 2. A reset device that lifts FLAG_B only to about VDD - 0.3 V clears FLAG_OUT within the 1 ns of the row while FLAG stays high, and when RESET_N rises M7 pulls FLAG_B low again and FLAG_OUT returns without a strike.

The row chain10_reset_clear measures only the time from RESET_N falling to FLAG_OUT below 10% of VDD. The plan does not size the reset PMOS against M7, so whether the planned cell fails is open, but the row cannot tell either way. RESET_N must clear the flag and re-arm the sensor, so the case holds.

4.5 S5, D during the upset bench
--------------------------------

With CLK stopped low the master is transparent and follows D, and the slave holds. A strike on a slave clock net opens the slave's write devices for a moment, and the slave takes the master's value, which is D. With D equal to the stored value nothing changes, and with D opposite the state is lost. In the other phase the same holds for the master's clock nets, because the slave is then transparent. The architecture, section 7.3, sets both stored values and both clock phases but leaves D unstated, and a bench that keeps D at the value it clocked in cannot count an upset from a clock net that writes several nodes. The case holds.

4.6 S6, position of the struck inverter
---------------------------------------

The architecture, section 7.1, strikes the drain of a PMOS that is off without saying which one, and defines one SET threshold per chain at its output. A pulse struck near the input must survive up to nine more stages, which narrow a short pulse, so its threshold lies above that of a strike on the last inverter, which has only to take the output across VDD / 2. The sensor sees the charge in the common well wherever it enters. With the tt figures of section 3.3 for 50 ps (433 uA for the sensor with the halved well, 438 uA for the SET), any fall of the last-stage threshold by more than about 1% gives an unflagged SET. With the full well the sensor already needs 444 uA or more at tt. For one input level only every second inverter has its PMOS off, so both levels are needed to reach every position. The case holds.

5 Review of the sensing window
==============================

The findings on the sensor's sensing window are given below with the project's fix and the test or run that covers each. The runs named are those of the bulksense sensor study.

.. list-table::
   :header-rows: 1
   :widths: 5 31 10 27 27

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - W1
     - The exploratory comparator's trip spread over mismatch (46 mV at tt) leaves no room between the 50 mV droop and a strike drop of 70 to 100 mV at ss, and it flagged at rest on 42 of 200 samples.
     - blocks
     - A sensing stage with larger compared devices and a trip that moves 12.7 mV over the corners; its spread is 5.70 mV at tt over 40 mismatch samples. The rule of the corner spread plus six spreads within the window is not met (46.9 mV against about 15 mV at ss), so the ss trip stands just above the ss droop and the tt trip 2.8 spreads above the tt droop.
     - Rows bank50_mismatch_false_flags and chain10_mismatch_unflagged over ten fixed-seed samples at tt, both met, and the stretch row pbbics_trip_spread (5.70 mV over 40 samples in the CI run of commit 28e2c2c, against 2 mV, listed on the pending list), sensor study sections 5.3 and 6.
   * - W2
     - A smaller well capacitor per inverter gave 58 mV of bank droop at ss, and ss is the worst droop corner.
     - blocks
     - The capacitor is sized at ss, 23.94 fF per bl_wellcap for two inverters against 21.6 fF needed.
     - bank50_well_droop on the schematic: 27.09, 30.48 and 24.18 mV at tt, ss and ff. The extracted structure belongs to the drawn strike structures.
   * - W3
     - The capacitance fits neither bl_fill_1 nor bl_tapmon, so the droop row fails as planned.
     - blocks
     - bl_wellcap (four sites, NMOS and PMOS capacitors from VNW to VSS, once per two inverters), chosen over a MIM capacitor by island area and routing, sensor study section 2.1.
     - The structures of signoff/strike_chains.toml hold bl_wellcap from its CDL. The drawn cell passes signoff's drc, abutment, lvs, pex, lef and original. The island overhead figure belongs to the area study (todo:study:island_area).
   * - W4
     - The strike drop falls as one over the island size while the droop does not, so a large island is blind to 50 ps strikes at ss.
     - degrades
     - The largest island per sensor is a rule of the library: 6 bl_inv_1 at ss with this sizing.
     - The island_size bench (stretch row island_size_largest, 6 against the 10 of the chain), sensor study section 5.3. The thirty- and fifty-inverter chains belong to the full strike study.
   * - W5
     - The order put the strike structures before the DICE flip-flop and the shift register.
     - process
     - The DICE flip-flop and the shift register come before the drawn strike structures.
     - The order of the parts in section 1.
   * - W6
     - A fast rise of VDD raises FLAG_OUT without a strike, as BULK follows VDD only through M8. No document said so.
     - degrades
     - Stated in the sensor study, section 1, and the bl_inv_1 datasheet, section 8.
     - No run steps VDD.

6 Review of the solver's grid and slices
========================================

The findings on the solver's grid and slices are given below with the project's fix and the test or run that covers each. The solver's document is doc/solver.rst, cited here by section.

.. list-table::
   :header-rows: 1
   :widths: 5 31 10 27 27

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - G1
     - A PMOS gate stopped at its end cap leaves a 0.03 um notch under the gate row's poly pad, against Gat.b, so the sensor's long PMOS gates and bl_wellcap's PMOS find no poly contact. The reader refused the sensor's CDL, whose devices are X instances.
     - blocks
     - Only a long NMOS gate whose end cap clears the pads by Gat.b stops there and reaches the gate row by a 0.13 um neck; every other gate keeps its poly to the gate row. The reader takes X instances of the kit's sg13_lv models. Contacts are chosen one per grid row, wide fingers split and short columns grow a dogbone (solver, section 2).
     - tests/test_grid_cases.py: a contacted PMOS of L 0.5 and 2 um, a split finger, three necks and a dogbone built by the solver and clean in check-layout, and one grid step past each rule they touch reported. tests/test_solver.py reads the committed cells/bl_pbbics.cdl. bl_wellcap passes signoff's drc, abutment, lvs, pex, lef and original.
   * - G2
     - With DICE pair members at opposite ends, twelve nets cross every cut between the ends, against five Metal2 rows per row height, so a Metal2 join is infeasible at every width.
     - blocks (bl_dice_dfrbp_1)
     - The routing has no join: each net is one model on Metal1 and Metal2, and the nets that must cross each cut are counted against its free Metal1 and Metal2 rows before any model, a shortfall being a count proof. The placement bounds the nets crossing each boundary by five.
     - tests/test_solver.py: a cut with one net more than its 13 free rows is refused with its reason, and one with exactly 13 is accepted. The 52-device case placed with its pair members on opposite halves has 12 nets across its busiest cut and is not refused (solver, section 8); the flip-flop's own Metal1 channel waits for the flip-flop.
   * - G3
     - The search of the total wire count after a routing is found ends UNKNOWN on larger cells, and the spacing fault leaves bl_inv_1 with no layout, so a fault build that names it writes no GDS.
     - blocks
     - No solve searches a total; each model takes its first routing under its per-net bounds. The spacing fault's build names bl_wellcap alone, which still builds and shows the fault.
     - tests/test_solvelog.py reads the solve log of the clean build and of the spacing fault's build, every solve within half its limit; tests/test_faults.py shows that the fault moves bl_wellcap and leaves bl_inv_1 with no layout; both spacing fault entries are caught by signoff's faults check.
   * - G4
     - Routing models at about 5 s of one core per unit of work would cost 39 to 52 core-minutes for ten models at half the limit, against 5 core-minutes for the layout stage.
     - degrades (CI time)
     - The work of every solve and each cell's total are logged and printed, and the layout stage is budgeted at 20 core-minutes. The library's whole layout stage took 83.6 s of wall time and 84.2 s of CPU time (1.40 core-minutes), 82.0 s of it for bl_pbbics, whose largest model has 7321 variables (solver, section 7).
     - The layout stage's printed time in CI and in the two-core rehearsal (doc/risks.rst, section 2.2).
   * - G5
     - Slicing the sensor by function gives 87 sites, wider than the whole cell's bound, because the PMOS row over a long NMOS gate can no longer hold other devices.
     - degrades (area)
     - The whole cell is placed once, with the neck freeing the PMOS row over long NMOS gates. The recipe states 89 sites against a lower bound of 79, the narrowest width at which its routing closed.
     - The sensor at 89 sites in the clean build's solve log (solver, section 7), and signoff's drc, abutment, lvs, pex, lef and original on it.

7 Review of the per-net routing
===============================

The findings on the per-net routing (doc/solver.rst, section 4) are given below with the project's fix and the test or run that covers each. The review ran the library's layouts, the latch slice and a cell of two devices, and read the solver's modules.

.. list-table::
   :header-rows: 1
   :widths: 5 31 10 27 27

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - N1
     - On the latch slice at the full limit, rip-up built joint models of 7 and 13 nets (up to 294,676 constraints), larger than the whole-cell model the plan set aside. One closed at 75.8 units, past half the limit, and one ended UNKNOWN, which stopped the build after 21 minutes of one core.
     - blocks
     - A joint model holds four nets at most, and a failed net rips up at most the three nets with the most elements in its way. The latch slice's routing still does not close.
     - The latch slice's routing stands on the pending list (todo:solver:slice_routing). The solve-log test reads every solve of the library's build against half the limit.
   * - N2
     - A width is left behind when its routing does not close, and a model's INFEASIBLE against the nets drawn before it is logged as INFEASIBLE like a proof, so a cell without a stated width could be accepted wider than it needs.
     - process
     - The log says "with the nets drawn before it" where a terminal cannot be reached, and the solver's document says that such a failure proves nothing about the width. No library cell is affected: each closes at its placement's lower bound.
     - The cell table of the solver's document, section 7, and the solve log of every build.
   * - N3
     - The crossing count took a net whose gate and drain stand one track apart as crossing the cut between them, although its poly contact may stand on the drain's track and join them with no metal, so the count was not a proof.
     - process
     - A gate terminal reaches one track to either side; a net crosses a cut only when one of its terminals lies wholly on each side.
     - tests/test_solver.py: a gate and a drain one track apart need no crossing, and fourteen nets with columns on either side of a cut are refused.
   * - N4
     - The solver's document said that contacts keep their end caps along the column, that a net lifts its own contacts only after a failure, and that rip-ups are bounded at 40 per width. In the code every net's model may move its own contacts in either orientation on every try, bl_inv_1 has contacts with end caps across the column, and the count of 40 holds per width and phase.
     - process
     - The document now says what the code does.
     - The solver's document, sections 4.2 to 4.4.

8 Review of the negotiated plan
===============================

The findings on the plan by negotiated congestion (doc/solver.rst, section 4.3) are given below with the project's fix and the test or run that covers each. The review ran the trial code, in which the plan's values and the release of the holds were set from the environment.

.. list-table::
   :header-rows: 1
   :widths: 5 31 10 27 27

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - P1
     - bl_pbbics closed at 96 sites only with the values set from the environment. With the code's defaults (40 rounds, growth 1.5, holds kept) a joint model took 74.6 of 100 units; with the growth at 1.25 instead of 1.2 the plan did not settle and the cell did not close.
     - blocks
     - The values are constants of the solver (400 rounds, growth 1.2, history step 2.0), the holds are released in code, and nothing is read from the environment. The maze now keeps the model's rules (P5). With it the plan settled at 96 sites in 24 rounds, and at the stated 89 sites it settles in 177 rounds and every routing model of the cell closes on its first try.
     - The clean build's solve log (solver, section 7) and tests/test_solvelog.py. The growth and history values were not swept again on the final code.
   * - P2
     - The nets S2 and SETP join two devices on one shared diffusion column, so they have no routing job, but the contacts model gave each column a contact. The pads stood alone at 0.0416 um2, under M1.d, and the build still reported the cell.
     - blocks
     - A net with no job takes no contact (solver, section 4.2). check-layout runs on every cell in ``make check``.
     - check-layout is clean on bl_pbbics, and signoff's drc judges it.
   * - P3
     - The local-net window is not a rule, yet a placement INFEASIBLE under it reads like a width proof: at 88 sites with the four groups the placement is INFEASIBLE with the window and OPTIMAL without it (HOLD alone causes it).
     - degrades (area)
     - The window is used only at a stated width, which is tried alone, and the solver's document says that only the count of tracks proves a width.
     - tests/test_solver.py builds the placement model with and without the windows. Solver, section 3.
   * - P4
     - The latch slice did not route at any width from 8.64 to 14.4 um, and the priced maze of m3 shut itself out of its terminals through its own pairs, which ended the plan for the whole cell.
     - blocks (slice routing)
     - A tree that shuts itself out is routed again without its own checks, and then without prices. The latch slice still does not route (solver, section 8).
     - tests/test_negotiate.py. todo:solver:slice_routing stays on the pending list.
   * - P5
     - A settled plan was not a routing the models accept: FLAG_B's first model was INFEASIBLE with a planned via on a node without a Metal1 wire, and the first failure dropped every net's reservation.
     - degrades
     - The maze puts a wire under every pad, runs Metal2 for two edges at least between pads, keeps clear of its own recent pairs and of full windows beside a rail, and each job's planned elements are kept from the other jobs of its net. The first failure still drops every reservation, which bl_pbbics no longer reaches.
     - tests/test_negotiate.py: a pad without a wire, a Metal2 run of one edge, an own pair and a full window are each refused, and each is allowed where the rule does not hold.
   * - P6
     - The plan's time is outside the logged work, and its rounds and outcome were printed only to the terminal.
     - process
     - None in the log: the solve log holds CP-SAT solves only, and the plan's time is inside the layout stage, whose wall and CPU time ``make layouts`` prints and the layout budget bounds. The plan's rounds are not logged.
     - The layout stage's printed time in CI.
