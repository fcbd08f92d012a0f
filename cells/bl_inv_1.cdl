* =============================================================================
* bl_inv_1.cdl: tapless inverter, drive 1, bodies on VNW and VPW
* =============================================================================

.SUBCKT bl_inv_1 A Y VDD VSS VNW VPW
*.PININFO A:I Y:O VDD:B VSS:B VNW:B VPW:B
MN0 Y A VSS VPW sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP0 Y A VDD VNW sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
.ENDS
