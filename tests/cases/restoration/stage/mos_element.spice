* the inverter's NMOS as an M element of a model the kit does not have
.subckt stage A B Y VDD VSS
MN1 Y A VSS VSS nokit_nmos w=0.42u l=0.13u
XP1 Y A VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1
.ends
