* the inverter without its NMOS
.subckt stage A B Y VDD VSS
XP1 Y A VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1
.ends
