.subckt etal_fai_1 A B CI_N CO S VDD VSS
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

* t = p xor ci_n
XN5 T PN CI_N VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XP5 T P CI_N VDD sg13_lv_pmos w=0.42u l=0.13u ng=1
XN6 T CI_N PN VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XP6 T CI_N P VDD sg13_lv_pmos w=0.42u l=0.13u ng=1

* sum output, s = p xnor ci_n
XN7 S T VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XP7 S T VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1

* con = p ? ci_n : an
XN9 CON P CI_N VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XP9 CON PN CI_N VDD sg13_lv_pmos w=0.42u l=0.13u ng=1
XN10 CON PN AN VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XP10 CON P AN VDD sg13_lv_pmos w=0.42u l=0.13u ng=1

* carry output
XN11 CO CON VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XP11 CO CON VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
.ends
