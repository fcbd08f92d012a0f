* =============================================================================
* bl_pbbics.cdl: bulk current sensor on an island NWell
* =============================================================================

.SUBCKT bl_pbbics BULK RESET_N FLAG_OUT VDD VSS
*.PININFO BULK:B RESET_N:I FLAG_OUT:O VDD:B VSS:B

* well bias
XM1  BULK     NB       VDD    VDD  sg13_lv_pmos w=2u     l=0.13u ng=1
XM2  BULK     FLAG_INT FLAG_B VDD  sg13_lv_pmos w=2u     l=0.13u ng=1

* latch
XM8  FLAG_B   FLAG     VDD    VDD  sg13_lv_pmos w=0.15u  l=2u    ng=1
XM7  FLAG_B   FLAG     HOLD   VSS  sg13_lv_nmos w=1.5u   l=0.13u ng=1
XM9  HOLD     RESET_N  VSS    VSS  sg13_lv_nmos w=1.5u   l=0.13u ng=1
XM6  FLAG     FLAG_B   VDD    VDD  sg13_lv_pmos w=1u     l=0.13u ng=1
XM5  FLAG     FLAG_B   VSS    VSS  sg13_lv_nmos w=0.15u  l=4u    ng=1

* delay chain
XM3  FLAG_INT FLAG_B   VDD    VDD  sg13_lv_pmos w=0.5u   l=0.13u ng=1
XM4  FLAG_INT FLAG_B   VSS    VSS  sg13_lv_nmos w=0.3u   l=0.13u ng=1
XM10 NB       FLAG_INT VDD    VDD  sg13_lv_pmos w=0.5u   l=0.13u ng=1
XM11 NB       FLAG_INT VSS    VSS  sg13_lv_nmos w=0.3u   l=0.13u ng=1

* reset
XM12 FLAG_B   RESET_N  VDD    VDD  sg13_lv_pmos w=1u     l=0.13u ng=1

* output
XM13 FLAG_OUT FLAG_B   VDD    VDD  sg13_lv_pmos w=0.8u   l=0.13u ng=1
XM14 FLAG_OUT FLAG_B   VSS    VSS  sg13_lv_nmos w=0.5u   l=0.13u ng=1

* sensing stage: BULK against VDD, output on the BULK side
XM15 OUT1     BULK     TAIL   VSS  sg13_lv_nmos w=0.8u   l=2u    ng=1
XM16 MIR      VDD      TAIL   VSS  sg13_lv_nmos w=0.8u   l=2u    ng=1
XM17 TAIL     VDD      VSS    VSS  sg13_lv_nmos w=0.15u  l=4u    ng=1
XM18 MIR      MIR      VDD    VDD  sg13_lv_pmos w=2u     l=0.5u  ng=1
XM19 OUT1     MIR      VDD    VDD  sg13_lv_pmos w=2u     l=0.5u  ng=1

* second stage, its pull-down starved to limit the standing current
XM22 N2       OUT1     VDD    VDD  sg13_lv_pmos w=1u     l=0.13u ng=1
XM23 N2       OUT1     S2     VSS  sg13_lv_nmos w=0.3u   l=0.13u ng=1
XM24 S2       VDD      VSS    VSS  sg13_lv_nmos w=0.15u  l=12u   ng=1

* set, cut while RESET_N is low
XM21 FLAG     N2       SETP   VDD  sg13_lv_pmos w=0.5u   l=0.13u ng=1
XM26 SETP     RST      VDD    VDD  sg13_lv_pmos w=0.5u   l=0.13u ng=1

* reset: RST clears FLAG and returns the sensing stage to rest
XM20 RST      RESET_N  VDD    VDD  sg13_lv_pmos w=0.3u   l=0.13u ng=1
XM25 RST      RESET_N  VSS    VSS  sg13_lv_nmos w=0.15u  l=0.13u ng=1
XM27 OUT1     RST      TAIL   VSS  sg13_lv_nmos w=0.3u   l=0.13u ng=1
XM28 FLAG     RST      VSS    VSS  sg13_lv_nmos w=0.3u   l=0.13u ng=1
.ENDS
