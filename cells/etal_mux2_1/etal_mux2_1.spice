.subckt etal_mux2_1 A0 A1 S X VDD VSS
* select inverter
XN1 SN S VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XP1 SN S VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1

* a0 when s low
XN2 M SN A0 VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XP2 M S A0 VDD sg13_lv_pmos w=0.42u l=0.13u ng=1

* a1 when s high
XN3 M S A1 VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XP3 M SN A1 VDD sg13_lv_pmos w=0.42u l=0.13u ng=1

* output buffer
XN4 XN M VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XP4 XN M VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1
XN5 X XN VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XP5 X XN VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
.ends
