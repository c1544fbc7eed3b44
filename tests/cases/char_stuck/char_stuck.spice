.subckt char_stuck A Y VDD VSS
XN1 YI A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XP1 YI A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
* y is held low, so it never crosses its thresholds
R1 Y VSS 1k
.ends
