* =============================================================================
* tapped_empty.cdl: tapped cell with no devices, ties under both rails
* =============================================================================

.SUBCKT tapped_empty VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
