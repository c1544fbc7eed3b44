* a PMOS part of Y on VDD that holds the input pin B
.subckt stage A B Y VDD VSS
XN1 Y A VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XP1 Y A B VDD sg13_lv_pmos w=0.42u l=0.13u ng=1
XP2 B A VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1
.ends
