=============================
bulksense risks and outcomes
=============================

1 Risks
=======

The plan names open questions that are settled by the first part of the work that meets them. Each is listed below with the part that meets it and its outcome so far. A risk without an outcome has not been met yet and stays open.

.. list-table::
   :header-rows: 1
   :widths: 34 16 50

   * - Risk
     - Met in
     - Outcome
   * - LVS of tapless cells whose bodies are on VNW and VPW, with library.tap set to bl_tapmon
     - first cells
     - Partly settled, see 2.1. signoff's lvs matches bl_inv_1 (2 devices, 6 ports) and bl_tapmon (0 devices, 4 ports), but it does not judge the bodies in the cell's own run. They are compared by the routed check, which needs the first routed block, so this stays open on the pending list under bulksense:routed.
   * - LU.a and LU.b, held only by the kit's maximal deck
     - first routed block
     - Not met yet. The rule table carries both, and the rule-deck test draws each at its value and one grid step past it.
   * - The router with abutted VNW pins, and VPW joined to VSS through the substrate in signoff's routed LVS
     - first routed block
     - Not met yet. The second review's case S3 adds that the substrate join alone leaves island ties without a metal path to VSS (doc/design_review.rst).
   * - bl_site_2h rows and their parity in OpenROAD
     - shift register in the block
     - Not met yet.
   * - isolbox extraction for bl_nbbics
     - second stage of cells
     - Not met yet.
   * - Detection of 50 ps pulses at ss, with the well capacitance added
     - the sensor and its benches
     - Partly met. With bl_wellcap and a sensing stage ahead of the latch, the schematic meets the droop and false-flag rows at every corner and flags every 50 ps strike on the ten-inverter chain but one, the last inverter at its SET threshold at ss. The largest island per sensor is 6 inverters at ss, and the sensor draws 6.07 uA at tt (bulksense sensor study, sections 5 and 8).
   * - A Liberty model for a cell whose set input is a current
     - the sensor and its benches
     - Not met yet.
   * - CI time on 2 cores
     - every part
     - Met for the first cells, the solver's new grid, the characteriser and the strike structures in schematic (1290.3 s), see 2.2. The rehearsal is run again at each step of the plan.

2 Outcomes
==========

2.1 Tapless bodies in signoff's LVS
-----------------------------------

Magic extracts the PMOS body of bl_inv_1 as the unlabelled NWell node and the NMOS body as the substrate. signoff names them VNW and VPW in the netlist it hands to netgen and to the pex check (build/signoff/bulksense/netlists/bl_inv_1.spice holds ``X0 Y A VSS VPW sg13_lv_nmos`` and ``X1 Y A VDD VNW sg13_lv_pmos``), so the cell matches its CDL. The run notes that a tap's ties to the wells are not judged in its own cell and that the routed check compares each transistor's body. The bodies are therefore first judged against real ties in the routed block.

The extracted netlist holds no capacitance between the NWell and the substrate, as the plan expects from the kit's Magic rules. The strike studies add it from the drawn well.

2.2 CI time on 2 cores
----------------------

``taskset -c 0,1 bash .ci/run`` on a clean clone, with an empty HOME, ended in 1223.1 s with exit 0 at commit 89a3d69, once the solver drew bl_pbbics with its routing plan, against the limit of 60 minutes. The same run on 8 cores at commit 3467987 took 725.9 s. The two-core rehearsal had taken 81.7 s for the first cells, 200.6 s once the solver drew them (commit 9a2c491), 411.0 s once the first cells were characterised at tt and ss (commit 3f94a0c), 1814.3 s once the strike structures were judged on their schematics (commit 030c490) and 1290.3 s at commit 0f5b284. The stages took the wall times below in the latest run.

=========================================================  ==========
Stage                                                      Wall (s)
=========================================================  ==========
validate, both configurations and both limits files        3.2
Python environment                                         23.9
layouts                                                    78.1
extract                                                    3.5
liberty, tt and ss                                         70.7
verilog and datasheets                                     3.2
check-layout                                               5.4
unit tests, one kit deck call, the listed solver miss      413.3
signoff run of the library, with both planted faults       28.7
signoff run of the strike structures                       593.1
=========================================================  ==========

The strike structures take about half of the time and the unit tests a third. The unit tests build bl_pbbics three times, once in the test process and twice under two hash seeds. In the two-core run at commit 0f5b284 the strike benches printed 45.5 core-minutes, most of it the ten-inverter chain's detection at tt and ss (366 ngspice runs at each), and the 8-core CI run at commit fe5f988 spent 516.8 s in this stage (bulksense sensor study, section 9).
