* two PMOS from Y to nodes on no rail, beside a restoring inverter
.subckt stage A B Y VDD VSS
XN1 Y A VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XP1 Y A VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1
XP2 Y B N1 VDD sg13_lv_pmos w=0.42u l=0.13u ng=1
XP3 Y A N2 VDD sg13_lv_pmos w=0.42u l=0.13u ng=1
.ends
