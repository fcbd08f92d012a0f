* =============================================================================
* cdl_missing_ends.cdl: inverter whose subcircuit is never closed
* =============================================================================

.SUBCKT bl_inv_1 A Y VDD VSS VNW VPW
MN0 Y A VSS VPW sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP0 Y A VDD VNW sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
