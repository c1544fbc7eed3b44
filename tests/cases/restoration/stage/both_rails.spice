* a PMOS part of Y that reaches VDD and VSS
.subckt stage A B Y VDD VSS
XN1 Y A VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XP1 Y A N VDD sg13_lv_pmos w=0.42u l=0.13u ng=1
XP2 N B VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1
XP3 N A VSS VDD sg13_lv_pmos w=0.42u l=0.13u ng=1
.ends
