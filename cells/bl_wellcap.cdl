* =============================================================================
* bl_wellcap.cdl: island well capacitor, MOS gates between VNW and VSS
* =============================================================================

* Junction areas follow the kit's schematic convention of 0.34 um diffusions,
* as in bl_inv_1. The NMOS junctions lie between VSS and VPW and the PMOS
* junctions within VNW, so neither loads VNW.

.SUBCKT bl_wellcap VDD VSS VNW VPW
*.PININFO VDD:B VSS:B VNW:B VPW:B
MN0 VSS VNW VSS VPW sg13_lv_nmos m=1 w=960.00n l=900.00n ng=1
+ ad=3.264e-13 as=3.264e-13 pd=2.6e-06 ps=2.6e-06
MP0 VNW VSS VNW VNW sg13_lv_pmos m=1 w=1.24u l=900.00n ng=1
+ ad=4.216e-13 as=4.216e-13 pd=3.16e-06 ps=3.16e-06
.ENDS
