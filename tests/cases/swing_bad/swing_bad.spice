.subckt swing_bad A Y VDD VSS
* the nmos names a model the kit does not have, so ngspice stops
XN1 Y A VSS VSS sg13_lv_nosuch w=0.42u l=0.13u ng=1
XP1 Y A VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1
.ends
