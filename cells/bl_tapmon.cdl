* =============================================================================
* bl_tapmon.cdl: island well ties, no devices
* =============================================================================

.SUBCKT bl_tapmon VDD VSS VNW VPW
*.PININFO VDD:B VSS:B VNW:B VPW:B
.ENDS
