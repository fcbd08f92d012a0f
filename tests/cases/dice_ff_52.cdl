* =============================================================================
* dice_ff_52.cdl: DICE-like flip-flop netlist of 52 devices, solver test
* =============================================================================

.SUBCKT dice_ff_52 D CLK RESET_B Q Q_N VDD VSS
*.PININFO D:I CLK:I RESET_B:I Q:O Q_N:O VDD:B VSS:B

* clock, one copy per member of a pair
MN0  clkb_a  CLK     VSS  VSS  sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP0  clkb_a  CLK     VDD  VDD  sg13_lv_pmos m=1 w=1.12u   l=130.00n ng=1
MN1  clkb_b  CLK     VSS  VSS  sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP1  clkb_b  CLK     VDD  VDD  sg13_lv_pmos m=1 w=1.12u   l=130.00n ng=1
MN2  clki_a  clkb_a  VSS  VSS  sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP2  clki_a  clkb_a  VDD  VDD  sg13_lv_pmos m=1 w=1.12u   l=130.00n ng=1
MN3  clki_b  clkb_b  VSS  VSS  sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP3  clki_b  clkb_b  VDD  VDD  sg13_lv_pmos m=1 w=1.12u   l=130.00n ng=1

* inverted reset, one net per member of a pair
MN4  rst_a   RESET_B VSS  VSS  sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP4  rst_a   RESET_B VDD  VDD  sg13_lv_pmos m=1 w=1.12u   l=130.00n ng=1
MN5  rst_b   RESET_B VSS  VSS  sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP5  rst_b   RESET_B VDD  VDD  sg13_lv_pmos m=1 w=1.12u   l=130.00n ng=1

* data and its complement
MN6  db      D       VSS  VSS  sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP6  db      D       VDD  VDD  sg13_lv_pmos m=1 w=1.12u   l=130.00n ng=1
MN7  dt      db      VSS  VSS  sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP7  dt      db      VDD  VDD  sg13_lv_pmos m=1 w=1.12u   l=130.00n ng=1

* master ring
MP10 m1      m4      VDD  VDD  sg13_lv_pmos m=1 w=1.12u   l=130.00n ng=1
MN10 m1      m2      VSS  VSS  sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP11 m2      m1      VDD  VDD  sg13_lv_pmos m=1 w=1.12u   l=130.00n ng=1
MN11 m2      m3      VSS  VSS  sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP12 m3      m2      VDD  VDD  sg13_lv_pmos m=1 w=1.12u   l=130.00n ng=1
MN12 m3      m4      VSS  VSS  sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP13 m4      m3      VDD  VDD  sg13_lv_pmos m=1 w=1.12u   l=130.00n ng=1
MN13 m4      m1      VSS  VSS  sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1

* master write while CLK is low, and reset
MN14 m1      clkb_a  dt   VSS  sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN15 m2      clkb_a  db   VSS  sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN16 m3      clkb_b  dt   VSS  sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN17 m4      clkb_b  db   VSS  sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN18 m1      rst_a   VSS  VSS  sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN19 m3      rst_b   VSS  VSS  sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP18 m2      RESET_B VDD  VDD  sg13_lv_pmos m=1 w=1.12u   l=130.00n ng=1
MP19 m4      RESET_B VDD  VDD  sg13_lv_pmos m=1 w=1.12u   l=130.00n ng=1

* slave ring
MP20 s1      s4      VDD  VDD  sg13_lv_pmos m=1 w=1.12u   l=130.00n ng=1
MN20 s1      s2      VSS  VSS  sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP21 s2      s1      VDD  VDD  sg13_lv_pmos m=1 w=1.12u   l=130.00n ng=1
MN21 s2      s3      VSS  VSS  sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP22 s3      s2      VDD  VDD  sg13_lv_pmos m=1 w=1.12u   l=130.00n ng=1
MN22 s3      s4      VSS  VSS  sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP23 s4      s3      VDD  VDD  sg13_lv_pmos m=1 w=1.12u   l=130.00n ng=1
MN23 s4      s1      VSS  VSS  sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1

* slave write while CLK is high, and reset
MN24 s1      clki_a  m1   VSS  sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN25 s2      clki_a  m2   VSS  sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN26 s3      clki_b  m3   VSS  sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN27 s4      clki_b  m4   VSS  sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN28 s1      rst_a   VSS  VSS  sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN29 s3      rst_b   VSS  VSS  sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP28 s2      RESET_B VDD  VDD  sg13_lv_pmos m=1 w=1.12u   l=130.00n ng=1
MP29 s4      RESET_B VDD  VDD  sg13_lv_pmos m=1 w=1.12u   l=130.00n ng=1

* outputs
MN30 Q_N     s2      VSS  VSS  sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP30 Q_N     s2      VDD  VDD  sg13_lv_pmos m=1 w=1.12u   l=130.00n ng=1
MN31 Q       s1      VSS  VSS  sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP31 Q       s1      VDD  VDD  sg13_lv_pmos m=1 w=1.12u   l=130.00n ng=1
.ENDS
