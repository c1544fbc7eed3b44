.subckt etal_fam_1 A B CI CO S VDD VSS
* carry, con = !maj(a, b, ci)
XN1 X A VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XN2 X B VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XN3 CON CI X VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XN4 CON B Y VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XN5 Y A VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XP1 XP A VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1
XP2 XP B VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1
XP3 CON CI XP VDD sg13_lv_pmos w=0.42u l=0.13u ng=1
XP4 CON B YP VDD sg13_lv_pmos w=0.42u l=0.13u ng=1
XP5 YP A VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1

* sum, sn = !(a ^ b ^ ci)
XN6 Z A VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XN7 Z B VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XN8 Z CI VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XN9 SN CON Z VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XN10 SN A W1 VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XN11 W1 B W2 VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XN12 W2 CI VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XP6 ZP A VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1
XP7 ZP B VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1
XP8 ZP CI VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1
XP9 SN CON ZP VDD sg13_lv_pmos w=0.42u l=0.13u ng=1
XP10 SN A W1P VDD sg13_lv_pmos w=0.42u l=0.13u ng=1
XP11 W1P B W2P VDD sg13_lv_pmos w=0.42u l=0.13u ng=1
XP12 W2P CI VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1

* outputs
XN13 CO CON VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XP13 CO CON VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XN14 S SN VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XP14 S SN VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
.ends
