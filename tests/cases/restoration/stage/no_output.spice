* the inverter with its output on a net that is not named Y
.subckt stage A B VDD VSS
XN1 W A VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XP1 W A VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1
.ends
