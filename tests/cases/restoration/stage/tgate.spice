* a transmission gate from A to Y, enabled by B
.subckt stage A B Y VDD VSS
XN1 BN B VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XP1 BN B VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1
XN2 Y B A VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XP2 Y BN A VDD sg13_lv_pmos w=0.42u l=0.13u ng=1
.ends
