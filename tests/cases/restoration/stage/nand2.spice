* a nand, restored: its pull-down is one part through the series node
.subckt stage A B Y VDD VSS
XN1 Y A N VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XN2 N B VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XP1 Y A VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1
XP2 Y B VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1
.ends
