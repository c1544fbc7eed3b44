.subckt etal_fa_1 A B CI CO S VDD VSS
* a inverter
XN1 AN A VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XP1 AN A VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1

* p = a xor b
XN2 P AN B VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XP2 P A B VDD sg13_lv_pmos w=0.42u l=0.13u ng=1
XN3 P B AN VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XP3 P B A VDD sg13_lv_pmos w=0.42u l=0.13u ng=1

* pn = a xnor b
XN4 PN A B VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XP4 PN AN B VDD sg13_lv_pmos w=0.42u l=0.13u ng=1
XN5 PN B A VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XP5 PN B AN VDD sg13_lv_pmos w=0.42u l=0.13u ng=1

* s = p xor ci
XN6 S PN CI VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XP6 S P CI VDD sg13_lv_pmos w=0.42u l=0.13u ng=1
XN7 S CI PN VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XP7 S CI P VDD sg13_lv_pmos w=0.42u l=0.13u ng=1

* co = p ? ci : a
XN8 CO P CI VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XP8 CO PN CI VDD sg13_lv_pmos w=0.42u l=0.13u ng=1
XN9 CO PN A VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XP9 CO P A VDD sg13_lv_pmos w=0.42u l=0.13u ng=1
.ends
