* Cells of the routed-netlist test case

.subckt inv_1 Y A VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ends

.subckt buf_1 X A VDD VSS
XN0 mid A VSS VSS sg13_lv_nmos w=0.55u l=0.13u
XP0 mid A VDD VDD sg13_lv_pmos w=0.84u l=0.13u
XN1 X mid VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XP1 X mid VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ends

* Supplies ahead of the signals, so that pins are placed by name
.subckt dff_1 VSS VDD D CLK Q
XN0 q_n D VSS VSS sg13_lv_nmos w=0.42u l=0.13u
XP0 q_n CLK VDD VDD sg13_lv_pmos w=0.42u l=0.13u
XN1 Q q_n VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XP1 Q q_n VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ends
