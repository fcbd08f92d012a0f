* =============================================================================
* local_pass.cdl: a diffusion-only net in both rows, placement test
* =============================================================================

.SUBCKT local_pass A B C Y VDD VSS
MN0 Y A X   VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP0 Y B X   VDD sg13_lv_pmos m=1 w=1.12u   l=130.00n ng=1
MN1 X C VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP1 X C VDD VDD sg13_lv_pmos m=1 w=1.12u   l=130.00n ng=1
.ENDS
