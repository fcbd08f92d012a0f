* =============================================================================
* bl_inv_1.cdl: tapless inverter, drive 1, bodies on VNW and VPW
* =============================================================================

* Junction areas follow the kit's schematic convention of 0.34 um diffusions,
* so schematic benches see the drain junctions that load the island NWell.

.SUBCKT bl_inv_1 A Y VDD VSS VNW VPW
*.PININFO A:I Y:O VDD:B VSS:B VNW:B VPW:B
MN0 Y A VSS VPW sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
+ ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06
MP0 Y A VDD VNW sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
+ ad=3.808e-13 as=3.808e-13 pd=2.92e-06 ps=2.92e-06
.ENDS
