* one NMOS in series with the PMOS of the pull-up
.subckt stage A B Y VDD VSS
XN1 Y A VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XP1 Y A N VDD sg13_lv_pmos w=0.42u l=0.13u ng=1
XN2 N B VDD VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
.ends
