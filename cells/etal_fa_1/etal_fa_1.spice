.subckt etal_fa_1 A B CI CO S VDD VSS
* a inverter
XN1 AN A VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XP1 AN A VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1

* p = a xor b
XN2 P AN B VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XP2 P A B VDD sg13_lv_pmos w=0.42u l=0.13u ng=1
XN3 P B AN VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XP3 P B A VDD sg13_lv_pmos w=0.42u l=0.13u ng=1

* p inverter
XN4 PN P VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XP4 PN P VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1

* sn = p xnor ci
XN5 SN P CI VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XP5 SN PN CI VDD sg13_lv_pmos w=0.42u l=0.13u ng=1
XN6 SN CI P VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XP6 SN CI PN VDD sg13_lv_pmos w=0.42u l=0.13u ng=1

* sum output
XN7 S SN VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XP7 S SN VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1

* ci inverter
XN8 CIN CI VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XP8 CIN CI VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1

* con = p ? cin : an
XN9 CON P CIN VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XP9 CON PN CIN VDD sg13_lv_pmos w=0.42u l=0.13u ng=1
XN10 CON PN AN VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XP10 CON P AN VDD sg13_lv_pmos w=0.42u l=0.13u ng=1

* carry output
XN11 CO CON VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XP11 CO CON VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
.ends
