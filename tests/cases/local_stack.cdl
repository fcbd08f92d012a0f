* =============================================================================
* local_stack.cdl: NMOS stacks on two local nets, placement test
* =============================================================================

.SUBCKT local_stack A B C Y VDD VSS
MN0 Y  A S1  VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN1 S1 B VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN2 S2 C VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN3 Y  A S2  VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN4 S2 B VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP0 Y  A VDD VDD sg13_lv_pmos m=1 w=1.12u   l=130.00n ng=1
MP1 Y  B VDD VDD sg13_lv_pmos m=1 w=1.12u   l=130.00n ng=1
MP2 Y  C VDD VDD sg13_lv_pmos m=1 w=1.12u   l=130.00n ng=1
.ENDS
