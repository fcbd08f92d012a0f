* =============================================================================
* dice_latch_16.cdl: one DICE latch slice of 16 devices, solver test
* =============================================================================

.SUBCKT dice_latch_16 m1 m2 m3 m4 dt db clkb_a clkb_b rst_a rst_b RESET_B VDD VSS
*.PININFO m1:B m2:B m3:B m4:B dt:I db:I clkb_a:I clkb_b:I rst_a:I rst_b:I RESET_B:I VDD:B VSS:B

* ring
MP10 m1      m4      VDD  VDD  sg13_lv_pmos m=1 w=1.12u   l=130.00n ng=1
MN10 m1      m2      VSS  VSS  sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP11 m2      m1      VDD  VDD  sg13_lv_pmos m=1 w=1.12u   l=130.00n ng=1
MN11 m2      m3      VSS  VSS  sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP12 m3      m2      VDD  VDD  sg13_lv_pmos m=1 w=1.12u   l=130.00n ng=1
MN12 m3      m4      VSS  VSS  sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP13 m4      m3      VDD  VDD  sg13_lv_pmos m=1 w=1.12u   l=130.00n ng=1
MN13 m4      m1      VSS  VSS  sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1

* write while the clock is low, and reset
MN14 m1      clkb_a  dt   VSS  sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN15 m2      clkb_a  db   VSS  sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN16 m3      clkb_b  dt   VSS  sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN17 m4      clkb_b  db   VSS  sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN18 m1      rst_a   VSS  VSS  sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN19 m3      rst_b   VSS  VSS  sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP18 m2      RESET_B VDD  VDD  sg13_lv_pmos m=1 w=1.12u   l=130.00n ng=1
MP19 m4      RESET_B VDD  VDD  sg13_lv_pmos m=1 w=1.12u   l=130.00n ng=1
.ENDS
