* a MOS call with three nets
.subckt stage A B Y VDD VSS
XN1 Y A VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
.ends
