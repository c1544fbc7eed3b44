* an inverter whose output reaches a second inverter's output Z, not a pin, through one NMOS
.subckt stage A B Y VDD VSS
XN1 Y A VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XP1 Y A VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1
XN2 Z B VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XP2 Z B VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1
XN3 Y A Z VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
.ends
