* the inverter's NMOS calls a model the kit does not have
.subckt stage A B Y VDD VSS
XN1 Y A VSS VSS nokit_nmos w=0.42u l=0.13u ng=1
XP1 Y A VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1
.ends
