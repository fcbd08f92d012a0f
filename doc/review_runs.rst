===========================
bulksense review case runs
===========================

1 Setup
=======

Two schematic testbenches test cases 1 and 2 of "Cases from a second review of the plan". Neither the DICE flip-flop nor the sensor is built, so each bench contains only the circuit that a case is about. Both use the PDK's ngspice models at tt (section mos_tt of the MOS corner library), 1.20 V and 25 C, with device junctions and no other parasitics. Drain and source areas and perimeters are given from a 0.34 um diffusion length (ad = 0.3808 pm² and pd = 2.92 um at 1.12 um width). The kit's device subcircuit computes the same values from its own 0.34 um default when none are given, so the junctions are present in either case.

Every figure below comes from ngspice-45, run in batch with one thread. The script benches/review/run.sh runs both decks in build/review_runs and prints every figure as name = value. It fails on an ngspice error, a failed measurement, a missing, repeated or garbled figure, or a bank output that did not fall below 0.12 V. benches/review/test_run.sh checks these failures on made-up logs.

2 DICE latch struck on two nodes
================================

2.1 Bench
---------

The latch core in dice_adjacent.sp has four nodes X1 to X4. Node Xi is driven by a PMOS gated by X(i-1) and an NMOS gated by X(i+1), indices taken mod 4, and carries a 1 fF load. The devices are sized as below.

======  =========  =========
Device  W (um)     L (um)
======  =========  =========
PMOS    0.64       0.13
NMOS    0.42       0.13
======  =========  =========

The stored value (0101 or 1010 on X1 to X4) is set by initial conditions. A strike is a double-exponential current with time constants of 4.8 ps and 150 ps. A node that stores 0 is lifted by a current from VDD into the node, and a node that stores 1 is pulled down by a current from the node to ground. Both nodes of a pair receive the same charge at the same time. The latch counts as flipped when all four nodes have crossed VDD/2 to the opposite value 2 ns after the strike.

Each search takes 12 runs. The first, at 200 fC, shows whether the latch flips at all, and 11 bisection steps then narrow the critical charge to 0.1 fC. The integral of the strike profile at the 200 fC setting is 200 fC.

2.2 Results
-----------

The critical charges are given below as the least charge that flipped the latch. The largest charge that did not flip is 0.1 fC lower (11.43 fC and 32.62 fC). "None" means no flip up to 200 fC. The figure names are those printed by run.sh.

======  ========================  ==========  ===============================  ===========
Stored  Struck nodes              Pair        Figure                           Qcrit (fC)
======  ========================  ==========  ===============================  ===========
0101    X1 lifted                 single      qcrit_fc_0101_x1lift             none
0101    X2 pulled down            single      qcrit_fc_0101_x2pull             none
0101    X1 lifted, X2 pulled      adjacent    qcrit_fc_0101_x1lift_x2pull      11.52
0101    X2 pulled, X3 lifted      adjacent    qcrit_fc_0101_x2pull_x3lift      none
0101    X3 lifted, X4 pulled      adjacent    qcrit_fc_0101_x3lift_x4pull      11.52
0101    X4 pulled, X1 lifted      adjacent    qcrit_fc_0101_x4pull_x1lift      none
0101    X1 and X3 lifted          same value  qcrit_fc_0101_x1lift_x3lift      32.71
1010    X1 pulled, X2 lifted      adjacent    qcrit_fc_1010_x1pull_x2lift      none
1010    X2 lifted, X3 pulled      adjacent    qcrit_fc_1010_x2lift_x3pull      11.52
1010    X3 pulled, X4 lifted      adjacent    qcrit_fc_1010_x3pull_x4lift      none
1010    X4 lifted, X1 pulled      adjacent    qcrit_fc_1010_x4lift_x1pull      11.52
1010    X2 and X4 lifted          same value  qcrit_fc_1010_x2lift_x4lift      32.71
======  ========================  ==========  ===============================  ===========

An adjacent pair flips the latch when the node Xi that stores 0 is lifted and the next node X(i+1) that stores 1 is pulled down. Note that in this order each struck node is the gate of the other's restoring device. In the opposite order no flip was found up to 200 fC. Every adjacent pair is in the flipping order for one of the two stored values.

2.3 Finding
-----------

The runs show that case 1 holds, because every adjacent pair flips the latch in one stored value at 11.5 fC, which is less than the 32.7 fC of the X1 and X3 pair that the plan counts as sensitive.

3 Well droop of a fifty-inverter bank
=====================================

3.1 Bench
---------

The bank in bank50_well_droop.sp has 50 inverters (Wn 0.74 um, Wp 1.12 um, L 0.13 um), each loaded by one inverter of the same size. The bank PMOS bodies are one node BULK, joined to VDD through a resistor that stands for the sensor's armed path, with a well capacitance CW from BULK to ground. The load inverters stand outside the island, so their PMOS bodies are at VDD. All inputs rise together with a 30 ps ramp (0 to 100%), so all 50 outputs fall.

The charge drawn from BULK is the integral of the current in the path over 40 ns, and with a 1 mΩ path it is the charge drawn by the bank alone. The droop is the largest fall of BULK below VDD. An open path is modelled as 1 TΩ. CW is taken at 2, 6 and 8 fF per inverter (100, 300 and 400 fF). The hand calculation is dV = Q / CW, with Q from the 1 mΩ run.

3.2 Results
-----------

The charge figures are given below.

=====================================================  ===========================  ==============
Quantity                                               Figure                       Value
=====================================================  ===========================  ==============
charge drawn from BULK, 1 mΩ path                      q_path_fc_cw100f_r0          17.38 fC
charge per falling output                              q_per_output_fc_cw100f       0.348 fC
charge through the 100 Ω to 10 kΩ paths (all CW)       q_path_fc_<cw>_<path>        17.1 to 17.6 fC
=====================================================  ===========================  ==============

The droop of BULK below VDD is given below in mV (figures droop_mv_<cw>_<path> and droop_hand_mv_<cw>). The last rows give the hand calculation and the effective well capacitance Q / droop of the open path (c_eff_ff_<cw>).

=========================  ==========  ==========  ==========
Path to VDD                CW 100 fF   CW 300 fF   CW 400 fF
=========================  ==========  ==========  ==========
1 mΩ                       0.0         0.0         0.0
100 Ω                      57.5        33.4        27.2
1 kΩ                       100.8       46.1        36.3
3 kΩ                       111.2       49.2        38.5
10 kΩ                      118.5       50.7        39.5
open (1 TΩ)                122.7       51.6        40.0
hand calculation Q / CW    173.8       57.9        43.5
effective capacitance      141.6 fF    336.8 fF    434.6 fF
=========================  ==========  ==========  ==========

The simulated droop is smaller than the hand calculation because the bank PMOS devices themselves add about 35 to 42 fF to the well, which dV = Q / CW leaves out.

3.3 Finding
-----------

The runs show that the droop part of case 2 holds in direction but not in its figures, because 2 fF per inverter gives 123 mV with an open path and 101 to 118 mV through 1 kΩ to 10 kΩ (not about 200 mV, as the charge is 17.4 fC and the devices add to the well), while 8 fF per inverter gives 40 mV or less through every path and 6 fF per inverter gives 52 mV with an open path.

A 100 Ω path with 2 fF per inverter still gives 57.5 mV. The detection part of the case (a ten-inverter well of 80 fF and the fall of FLAG_B) needs the sensor and is not covered by these runs.
