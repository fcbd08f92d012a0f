* =============================================================================
* grid_cases.cdl: small devices for the grid cases, bodies on the rails
* =============================================================================

.SUBCKT grid_pmos_l500 D G VDD VSS
XM0 D G VDD VDD sg13_lv_pmos w=1u l=0.5u ng=1
.ENDS

.SUBCKT grid_pmos_l2000 D G VDD VSS
XM0 D G VDD VDD sg13_lv_pmos w=1u l=2u ng=1
.ENDS

* split by the reader into two fingers of 0.75 um
.SUBCKT grid_split D G VDD VSS
XM0 D G VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1
.ENDS

* two fingers of the widest NMOS row, 0.96 um
.SUBCKT grid_split_widest D G VDD VSS
XM0 D G VSS VSS sg13_lv_nmos w=1.92u l=0.13u ng=1
.ENDS

.SUBCKT grid_neck D G VDD VSS
XM0 D G VSS VSS sg13_lv_nmos w=0.15u l=4u ng=1
.ENDS

* gate edge at Gat.d from its columns, so the neck stands at Gat.d from
* the dogbone of its column
.SUBCKT grid_neck_beside D G VDD VSS
XM0 D G VSS VSS sg13_lv_nmos w=0.15u l=0.92u ng=1
.ENDS

* widest necked finger: its end cap stands at Gat.b from the gate row's pads
.SUBCKT grid_neck_highest D G VDD VSS
XM0 D G VSS VSS sg13_lv_nmos w=0.59u l=4u ng=1
.ENDS

* gate edge at Gat.d from its columns, which grow a dogbone
.SUBCKT grid_dogbone D G VDD VSS
XM0 D G VSS VSS sg13_lv_nmos w=0.15u l=0.24u ng=1
.ENDS
