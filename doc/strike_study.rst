=========================
bulksense sensor study
=========================

1 Sensor
========

bl_pbbics watches one island's NWell (BULK). In the armed state FLAG_B is high, M2 conducts and the weak PMOS M8 holds the well at VDD through it. A strike draws charge out of the well, and the well falls by that charge over the island's capacitance. A sensing stage compares BULK with VDD. When BULK has fallen far enough it sets the latch through M21, FLAG rises, M7 pulls FLAG_B low together with the well, the chain turns M2 off and then M1 on, and M1 restores the well to VDD. FLAG_OUT follows FLAG_B through its own inverter, so a load outside the cell does not move the timing of M1 and M2. RESET_N low lifts FLAG_B, clears FLAG, cuts the set path and returns the sensing stage to rest. The latch may power up in either state, so RESET_N must be asserted once after power-up.

The sensing stage is an NMOS pair (M15 on BULK, M16 on VDD) with a PMOS mirror (M18, M19) whose input is the VDD side, so its current rises, and the mirror stays fast, when the well falls. OUT1 is the drain of M15. It rests near the tail node and rises when M16's mirrored current exceeds M15's. The second stage (M22 to M24) switches N2 low once OUT1 has risen, and its pull-down is starved by M24 so that the stage draws little current at rest. The trip point comes from the pair and the second stage together, and it is set with the tail device M17 and the mirror ratio.

The sensing stage reads BULK against VDD, not against a fixed level. While armed the well follows VDD only through M8 and M2, and the island's capacitance (bl_wellcap and the NWell junction) stands to VSS. A rise of VDD that is fast against that hold therefore looks to the stage like a fall of the well, and it raises FLAG_OUT as a strike does. Every figure of this study is taken with a steady VDD, and the rise of VDD that an island tolerates is not measured.

The devices are given below. The schematic is cells/bl_pbbics.cdl, from sg13_lv_nmos and sg13_lv_pmos only, 28 transistors.

.. list-table::
   :header-rows: 1
   :widths: 10 16 14 12 48

   * - Device
     - Connection
     - W (um)
     - L (um)
     - Role
   * - M1
     - VDD to BULK, gate NB
     - 2
     - 0.13
     - restores the well after a detection
   * - M2
     - FLAG_B to BULK, gate FLAG_INT
     - 2
     - 0.13
     - joins the well to the latch while armed
   * - M8
     - VDD to FLAG_B, gate FLAG
     - 0.15
     - 2
     - weak hold of the armed well
   * - M7, M9
     - FLAG_B to VSS, gates FLAG and RESET_N
     - 1.5
     - 0.13
     - strong pull-down of FLAG_B and the well once FLAG rises, cut during reset
   * - M6
     - VDD to FLAG, gate FLAG_B
     - 1
     - 0.13
     - strong side of the latch, so FLAG rises easily
   * - M5
     - FLAG to VSS, gate FLAG_B
     - 0.15
     - 4
     - weak side of the latch
   * - M3, M4
     - inverter FLAG_B to FLAG_INT
     - 0.5, 0.3
     - 0.13
     - chain 1, delays M2 opening until the latch has flipped
   * - M10, M11
     - inverter FLAG_INT to NB
     - 0.5, 0.3
     - 0.13
     - chain 2, delays M1 closing until after M2 has opened
   * - M12
     - VDD to FLAG_B, gate RESET_N
     - 1
     - 0.13
     - reset
   * - M13, M14
     - inverter FLAG_B to FLAG_OUT
     - 0.8, 0.5
     - 0.13
     - output
   * - M15, M16
     - pair, gates BULK and VDD
     - 0.8
     - 2
     - sensing stage input
   * - M17
     - tail, gate VDD
     - 0.15
     - 4
     - sets the stage current and, with the pair, the trip
   * - M18, M19
     - PMOS mirror from the VDD side to OUT1
     - 2
     - 0.5
     - sensing stage load
   * - M22, M23, M24
     - inverter OUT1 to N2, pull-down starved
     - 1, 0.3, 0.15
     - 0.13, 0.13, 12
     - second stage
   * - M21, M26
     - VDD to FLAG, gates N2 and RST
     - 0.5
     - 0.13
     - sets the latch, cut while RESET_N is low
   * - M20, M25
     - inverter RESET_N to RST
     - 0.3, 0.15
     - 0.13
     - active-high reset
   * - M27
     - OUT1 to TAIL, gate RST
     - 0.3
     - 0.13
     - returns the sensing stage to rest during reset
   * - M28
     - FLAG to VSS, gate RST
     - 0.3
     - 0.13
     - clears the latch during reset

2 Island well capacitance
=========================

2.1 Choice
----------

Each monitored inverter needs about 10.8 fF of well capacitance at ss for a bank droop of 40 mV. It is drawn as an island cell, bl_wellcap (cells/bl_wellcap.cdl), four sites wide and placed once for every two monitored inverters. An NMOS capacitor (W 0.96 um, L 0.90 um, gate on VNW, source and drain on VSS, body on VPW) stands below the NWell band and a PMOS capacitor (W 1.24 um, L 0.90 um, gate on VSS, source, drain and body on VNW) inside it. The figures below are from ``python -m bulksense.study.wellcap`` (an ``.ac`` analysis at 1 MHz with VNW at the corner's supply), run on the work tree of this study.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt, 1.20 V, 25 C
     - ss, 1.08 V, 125 C
     - ff, 1.32 V, -40 C
   * - NMOS capacitor (fF/um2)
     - 13.12
     - 12.36
     - 13.81
   * - PMOS capacitor (fF/um2)
     - 12.41
     - 11.88
     - 12.82
   * - cap_cmim, 10 by 10 um (fF/um2)
     - 1.516
     - 1.367
     - 1.666
   * - bl_wellcap (fF)
     - 25.19
     - 23.94
     - 26.24
   * - bl_wellcap gate leakage (pA)
     - 536
     - 145
     - 1884

The MIM capacitor of the kit was weighed against the cell. Its rules are from the SG13G2 Layout Rules Rev. 0.4, sections 5.21, 5.22 and 6.11, and its value matches CMIMA in the SG13G2 Process Specification Rev. 1.2, section 2.12. The comparison is given below.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Item
     - bl_wellcap
     - MIM over the island
   * - Area per monitored inverter
     - 0.96 um of row (3.63 um2), 67 % of bl_inv_1's width
     - 7.67 um2 of MIM, 15.8 um2 with its Metal5 enclosure, 8.0 um2 in one large plate
   * - Fit over the inverters
     - not needed, the cell stands in the row
     - no, a large plate needs 147 % of the inverters' footprint, or 0.68 um of extra row per inverter to stay over the island
   * - Layers taken
     - Activ, GatPoly, Metal1 and Via1 inside the cell
     - Metal5 and TopMetal1 over the whole plate (TopMetal1 at least 1.64 um wide and apart), with via stacks from both plates down to VNW and VSS
   * - Leakage at ss
     - 145 pA per cell
     - none in the model

bl_wellcap is chosen. The MIM does not fit over its own inverters and takes two routing layers of the kit's technology LEF over all of that area. The cell keeps the island's wiring on Metal1 and Metal2, at 0.96 um of row per monitored inverter. Its gate leakage is a standing current through M8 and M2, at most 1.9 nA per cell at ff.

The drawn cell is seven sites (3.36 um) wide, not the four sites planned above. The NMOS gate is on VNW and the PMOS gate on VSS, two different nets, and each gate keeps its own poly to the gate row between the diffusions, so the two capacitors stand side by side: the NMOS gate at the left of the cell and the PMOS gate at the right. One bl_wellcap serves two bl_inv_1, so each monitored inverter takes 1.68 um of row (6.35 um2), 117 % of bl_inv_1's width. That is still less than the 8.0 um2 of a large MIM plate per inverter, and the choice stands.

The drawn cell's capacitance was measured on its extracted netlist with the study's deck and method: VNW at the corner's supply with 1 V ac at 1 MHz, VSS and VPW at 0 V and VDD at the supply, so the wiring from VNW to each of them counts. The netlist is build/extracted/bl_wellcap.spice, written by ``make layouts`` and ``signoff extract signoff/bulksense.toml bl_wellcap`` with PDK=ihp-sg13g2 and PDK_ROOT=/opt/pdk. The extracted figures below are from ``python -m bulksense.study.wellcap --netlist build/extracted/bl_wellcap.spice``, and the schematic figures from the same command with ``--netlist cells/bl_wellcap.cdl``, which gives the study's values.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt, 1.20 V, 25 C
     - ss, 1.08 V, 125 C
     - ff, 1.32 V, -40 C
   * - bl_wellcap, schematic (fF)
     - 25.19
     - 23.94
     - 26.24
   * - bl_wellcap, extracted (fF)
     - 25.14
     - 23.96
     - 26.14
   * - Per monitored inverter, extracted (fF)
     - 12.57
     - 11.98
     - 13.07
   * - Gate leakage, extracted (pA)
     - 532
     - 143
     - 1875

The extracted figures are those of the layout drawn by the solver with its routing plan (doc/solver.rst, section 4.3), measured by ``python -m bulksense.study.wellcap --netlist build/extracted/bl_wellcap.spice`` on the netlist that ``make library`` extracted at that revision. The extracted value is within 0.5 % of the schematic at every corner. The extracted transistors carry pre_layout=0, which removes the gate overlap that the schematic's cards hold in place of wiring, and the extracted wiring capacitance from VNW adds about as much back. At ss each monitored inverter has 11.98 fF against the 10.8 fF it needs.

The hand calculation of tests/test_wellcap.py reads the drawn gates from build/gds/bl_wellcap.gds (GatPoly over Activ: 0.864 um2 NMOS, 1.116 um2 PMOS), which hold 32.87 fF of oxide capacitance at tt. In inversion at VDD the kit's models give 0.82 of the oxide value on a 10 by 10 um NMOS gate and 0.70 on a PMOS gate, 24.59 fF for the drawn gates. The extracted 25.14 fF is 1.02 of that, the rest being the gates' edges and the wiring. The test holds it within 10 % of that figure, and within 3 % of the schematic; the loss of the wiring or of the pre_layout term alone falls outside that band.

2.2 NWell junction
------------------

The island's NWell also forms a junction with the substrate, which Magic's extraction rules for the kit leave out. It is a stated element in every bench, a capacitor from BULK to VSS of the value below for the island's NWell outline (the row of inverters, capacitors and two tapmon cells, 2.42 um high, with 0.24 um of overhang at each end). Neither the SG13G2 Process Specification Rev. 1.2 (section 2, Process Control Parameters) nor the SG13G2 Layout Rules Rev. 0.4 gives this capacitance. The values come from the kit's only model of the junction, the outer diode of the isolbox device in the SG13G2 ngspice diode models (subcircuit ddnwpsub, with no PWell block). That model has no process spread, so low and high span the library corners only.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Term
     - Low
     - High
     - Unit
   * - Area
     - 0.0216
     - 0.0389
     - fF/um2
   * - Perimeter
     - 0.330
     - 0.364
     - fF/um
   * - Once per well
     - 3.61
     - 3.96
     - fF

The ten-inverter island gets 24.0 or 27.4 fF and the fifty-inverter island 92.4 or 106.4 fF. Detection and sensitivity runs take the high value, which takes more of the strike's charge, and the bank's droop runs take the low one. The sensitivity thresholds of 5.2 are found with both, and the worse is reported.

3 Strike profiles
=================

The strike is a current from the island NWell into the drain of a monitored PMOS that is off. bulksense.study.profiles writes it as a PWL source of unit peak, scaled to the amplitude. The double exponential is the reference paper's profile, with its times read as 10 % to 90 % rise, width at half amplitude and 90 % to 10 % fall. A pure double exponential has two shape parameters, so the generator uses (1 - exp(-t/tr)) exp(-max(0, t - td)/tf), solved for the three times (tr 3.78 ps, td 22.07 ps, tf 150.19 ps). The 50 ps pulse is a trapezoid with 10 ps edges. tests/test_study.py plays both sources into a resistor in ngspice and measures the waveform. The times it found are given below.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Profile
     - Rise (ps)
     - Width (ps)
     - Fall (ps)
     - Charge per peak (ps)
   * - dexp, stated
     - 8.2
     - 124
     - 330
     -
   * - dexp, measured
     - 8.203
     - 124.010
     - 330.014
     - 168.96
   * - p50, stated
     - 8
     - 50
     - 8
     -
   * - p50, measured
     - 8.000
     - 50.000
     - 8.000
     - 50.00

4 Benches
=========

The structures are generated by ``python -m bulksense.study.structures`` into benches/strike. strike_chain10 holds ten bl_inv_1 in one island with two bl_tapmon, five bl_wellcap and a bl_pbbics. Its input is driven by sg13g2_buf_1 and its output read by one sg13g2_inv_1 outside the island. normal_bank50 holds fifty bl_inv_1 driven together, each read by its own sg13g2_inv_1, with two bl_tapmon, twenty-five bl_wellcap and a bl_pbbics. Without nBuLay VPW is VSS in both.

The benches of signoff/strike_chains.toml are listed below. Each runs under signoff at every corner and sample that its rows need, one thread per ngspice run and several runs side by side, and prints its core-minutes. RESET_N is held low for the first 1 ns of every run and strikes start at 3 ns.

.. list-table::
   :header-rows: 1
   :widths: 24 76

   * - Bench
     - Work
   * - strike_chain10
     - At tt and ss, every off PMOS of the chain at both input levels (ten positions) and both profiles: the SET threshold by bracketing and bisection from 30 uA to 3 mA to 1 % (11 runs each), then the strike at 1, 1.5, 2, 4 and 8 times that threshold with FLAG_OUT watched for 10 ns, and the sensitivity threshold at the weakest position with both junction values. At every corner, recovery and reset after a double-exponential strike at 8 times the weakest threshold.
   * - normal_bank50
     - At every corner, the bank switching with 20 ps edges at a 4 ns period (three periods) and a 20 ns period (two), false flags and the largest droop; and a double-exponential strike on one output at twice its SET threshold.
   * - strike_chain10_mismatch
     - Per mismatch sample at tt, the weakest position's SET threshold for both profiles and the strikes at 1, 2 and 8 times it.
   * - normal_bank50_mismatch
     - Per mismatch sample at tt, both switching runs.
   * - pbbics_trip
     - BULK swept down from VDD, the drop at which N2 falls through VDD/2 (benches/strike/trip.sp).
   * - pbbics_static
     - Supply current of the armed sensor at rest (benches/strike/static.sp).
   * - island_size
     - At ss, chains of 2 to 10 inverters struck on their last inverter with the 50 ps pulse at its SET threshold.

A SET is seen when the chain output crosses VDD/2 within 1.5 ns of the strike, and a strike is flagged when FLAG_OUT crosses VDD/2 within 10 ns of it. A run whose output is missing, garbled or shorter than its window fails the bench, and a search whose top never trips or that would need more runs than its count fails rather than returning a value.

5 Results
=========

Every figure in this section comes from the whole run of ``signoff run signoff/strike_chains.toml`` in CI on a clean clone at commit fe5f988 (the sizing of section 1), unless another run is named. A run of the same sizing on the work tree before that commit gave the same figures, as the seeds are fixed.

5.1 Rows
--------

The rows of the specification and of the project are given below at each corner where they hold, on the schematics. The drawn structures do not exist yet, so every row's layout item stands on the pending list.

.. list-table::
   :header-rows: 1
   :widths: 34 12 14 14 14 12

   * - Row
     - Limit
     - tt
     - ss
     - ff
     - Met
   * - chain10_unflagged_sets_dexp (pulses)
     - 0
     - 0
     - 0
     -
     - yes
   * - chain10_unflagged_sets_p50 (pulses)
     - 0
     - 0
     - 1
     -
     - no
   * - bank50_false_flags (flags)
     - 0
     - 0
     - 0
     - 0
     - yes
   * - bank50_well_droop (mV)
     - 50
     - 27.09
     - 30.48
     - 24.18
     - yes
   * - chain10_well_recovery (ns)
     - 2.0
     - 0.726
     - 0.909
     - 0.540
     - yes
   * - chain10_reset_clear (ns)
     - 1.0
     - 0.108
     - 0.163
     - 0.073
     - yes
   * - bank50_strike_seen (ns)
     - 10
     - 2.246
     - 5.353
     - 1.239
     - yes
   * - bank50_mismatch_false_flags (flags, 10 samples)
     - 0
     - 0 in every sample
     -
     -
     - yes
   * - chain10_mismatch_unflagged (pulses, 10 samples)
     - 0
     - 0 in every sample
     -
     -
     - yes

The one miss of chain10_unflagged_sets_p50 is the last inverter struck at 1 times its SET threshold at ss. That strike carries 8.67 fC and drops the well by about 45 mV, while the sensing stage at ss needs about 55 mV to act within 10 ns (section 7). At 1.5 times the threshold the same position is flagged.

5.2 Thresholds
--------------

Table 2 of the reference paper is rebuilt below for the ten-inverter chain, on the schematic. The SET threshold is the least over the ten positions, which is the last inverter at both corners and for both profiles. The sensitivity threshold is found at that position with the low and the high junction, and the higher is given. Charge is the peak times the profile's charge per unit peak (section 3).

.. list-table::
   :header-rows: 1
   :widths: 16 16 17 17 17 17

   * - Corner
     - Profile
     - Sensitivity (uA)
     - Sensitivity (fC)
     - Least SET (uA)
     - Least SET (fC)
   * - tt
     - dexp
     - 73.75
     - 12.46
     - 313.80
     - 53.02
   * - tt
     - p50
     - 250.61
     - 12.53
     - 286.81
     - 14.34
   * - ss
     - dexp
     - 62.72
     - 10.60
     - 184.58
     - 31.19
   * - ss
     - p50
     - 211.24
     - 10.56
     - 173.32
     - 8.67

The sensor needs about the same charge from both profiles, 10.6 fC at ss and 12.5 fC at tt, because it reads the well's drop. The 50 ps pulse reaches the SET threshold of the last inverter with less charge than that at ss, which is the miss of 5.1.

5.3 Sensing stage, static current and island size
-------------------------------------------------

The sensing stage's trip is the BULK drop at which N2 falls through VDD/2 with the well swept slowly (pbbics_trip). The nominal trips are from ``signoff sim signoff/strike_chains.toml pbbics_trip --schematic --samples 0`` at each corner. The spread is the one sigma of mismatch samples 1 to 40 at tt, from the whole run of ``signoff run signoff/strike_chains.toml`` in CI on a clean clone at commit 28e2c2c. The static current is the supply current of the armed sensor at rest (pbbics_static). The figures are given below.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss
     - ff
   * - Trip, nominal (mV below VDD)
     - 42.8
     - 30.8
     - 43.5
   * - Trip spread over mismatch, one sigma of 40 samples (mV)
     - 5.70
     -
     -
   * - Static current (uA)
     - 6.07
     - 2.93
     - 11.05
   * - sg13g2_dfrbp_1 leakage, for scale (uA)
     - 0.000567
     -
     -

The static current is four orders of magnitude above the kit flip-flop's leakage. An operating point of the schematic at tt (ngspice with the kit's tt models, BULK on a 150 fF capacitor) splits its 6.07 uA into 5.18 uA in the tail of the sensing stage (M17, gate at VDD), which also sets how fast the stage acts, and 0.89 uA in the starved second stage (M24).

The island-size run (island_size, at ss) struck chains of 2 to 10 inverters on their last inverter with the 50 ps pulse at its SET threshold (173.3 uA for every length, since the last stage is loaded alike). Chains of 2, 4 and 6 inverters were flagged and chains of 8 and 10 were not. The largest island per sensor is therefore 6 bl_inv_1 (with their 3 bl_wellcap), and this is a rule of the library until a sensor with a wider window replaces it. It is stated in section 8 of the bl_inv_1 datasheet, from the constant LARGEST_ISLAND of bulksense.study.island. The ten-inverter chain of the specification is larger than that, which is the miss of 5.1.

6 Sensing window
================

The window is the room between the largest droop that must not raise the flag and the least strike drop that must. With the island's capacitance C per inverter and a fixed part F (the NWell junction, the sensor's input and the chain's own junctions), fifty inverters that fall together drop the well by 50 q / (50 C + F) and a strike of charge Q on ten inverters by Q / (10 C + F), where q is about 0.4 fC per falling output. At ss the runs of section 5 give a droop of 30.5 mV and a drop of about 45 mV from the 8.67 fC of the 50 ps SET threshold, so the window at ss is about 15 mV wide, above a droop of 30.5 mV.

The architecture's rule (review W1) asks that the corner spread of the trip plus six mismatch spreads fit in that window. The trip's corner spread is 12.7 mV (30.8 to 43.5 mV) and six spreads are 34.2 mV, 46.9 mV in all against 15 mV, so the rule is not met. The sizing instead places the ss trip just above the ss droop, where mismatch is not a row, and keeps the tt trip 15.7 mV (2.8 spreads) above the tt droop, where the mismatch rows hold. Even with no corner spread, six spreads within 15 mV need a spread of 2.5 mV, about 5.2 times the compared gate area and, at the same speed, 5.2 times the tail current. With the present corner spread of 12.7 mV no gate area meets the rule, so a trip that tracks the corners more closely comes first (section 8).

7 Hand calculations
===================

The sensitivity is checked against Q = (C_W + C_F)(VDD - V_trip) at ss for the double exponential. The island's capacitance, summed by hand from the study's own figures, is given below.

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - Part
     - fF at ss
   * - five bl_wellcap (2.1)
     - 119.7
   * - NWell junction, high (2.2)
     - 27.4
   * - ten PMOS drain junctions and gate overlaps of the chain
     - about 12
   * - sensor input M15 (1.6 um2 of gate)
     - about 19
   * - FLAG_B and the drains of M1 and M2 (C_F)
     - about 10
   * - C_W + C_F
     - about 188

In the run of 5.1, the strike at the sensitivity threshold (62.72 uA, 10.60 fC) dropped the well from 1.0829 V at rest to 1.0276 V, 55.3 mV. The hand formula with that drop gives 188 fF x 55.3 mV = 10.4 fC, 0.98 of the simulated 10.60 fC. With the sensing stage's slow-sweep trip of 30.8 mV it gives 5.8 fC, 0.55 of the simulation, because the stage needs more than its static trip to act within the 10 ns of the row and the well recovers while it decides.

The bank's droop is checked against the review's figure of about 0.38 fC per falling output. At tt the bank's well holds 25 bl_wellcap (629.8 fF), the low junction (92.4 fF), fifty PMOS drain junctions (about 35 fF) and the sensor's input (about 30 fF), about 787 fF in all, and 50 x 0.38 fC over it gives 24.1 mV against 27.09 mV simulated (0.89).

8 Attempts
==========

Three sizings of the sensing stage were run through the whole configuration, each changing the circuit. Their records are given below. The first two were run from the work tree with the CDL then in cells/bl_pbbics.cdl, which this study replaced.

.. list-table::
   :header-rows: 1
   :widths: 8 44 48

   * - No.
     - Circuit
     - Outcome
   * - 1
     - NMOS pair 0.8 by 2 um, tail 0.15 by 3 um, PMOS mirror 2 by 0.5 um with its input on the BULK side (ratio 1.1), output OUT1 on the VDD side, OUT1 sets FLAG through a PMOS against M5 (0.15 by 4 um); M7 0.3 um
     - dexp rows met at tt and ss; 50 ps: 11 misses at tt and 50 at ss (every position and factor), sensitivity at ss above 3 mA; static current 8.3, 3.8 and 15.4 uA at tt, ss and ff. The mirror's input collapses when the well falls, so the stage acts only after several nanoseconds.
   * - 2
     - Mirror input moved to the VDD side and output to the BULK side (ratio 1.0, tail 0.15 by 4 um), second stage starved by a 0.15 by 12 um NMOS, OUT1 held low by a PMOS while RESET_N is low; M7 0.3 um
     - 50 ps: 0 misses at tt and 1 at ss (last inverter, 1 times); the bank's strike not flagged at ss, because M7 had to pull the whole bank well through M2; one miss in ten mismatch samples (the 50 ps strike at 1 times); the release of OUT1 after reset lifted the well by 7 mV.
   * - 3
     - M7 and M9 1.5 um; RESET_N inverted to RST, which cuts the set path, clears FLAG (M28) and returns OUT1 to the tail (M27)
     - the results of section 5: 50 ps 1 miss at ss (last inverter, 1 times), every other row met. Without M28 the reset row failed at ss, because M5 alone could not clear FLAG within 1 ns and the latch set itself again on release.

What limits the 50 ps row is the sensing stage's speed at a small overdrive. At ss the last inverter's SET needs only 8.67 fC, whose drop of about 45 mV stands 14 mV above the stage's static trip, and the well recovers by a few millivolts per nanosecond while the stage decides. A lower trip would cross the ss droop of 30.5 mV, and a faster stage at the same mismatch needs more tail current than the 2.9 uA at ss used here. A smaller island per sensor (section 5.3) or a sensor with a wider window closes the row.

9 Run cost
==========

In the CI run of section 5 the strike configuration took 515 s of wall time on the 8-core machine, and its benches printed 65.6 core-minutes. In the work-tree run of the same sizing, with fewer other jobs on the cores, they printed 61.4 core-minutes: 16.0 at tt and 16.4 at ss for the chain's detection (366 ngspice runs each), 0.6 at ff, 8.0 for the bank at three corners, 10.6 and 8.3 for the chain's and the bank's ten mismatch samples, and 1.3 for the island sizes. The exploratory run of the architecture spent about 140 core-minutes on the detection benches alone.
