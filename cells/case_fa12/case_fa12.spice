.subckt case_fa12 A B CI CO S VDD VSS
* bn1 = not b
XN1 BN1 B VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XP1 BN1 B VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1

* bn2 = not b
XN2 BN2 B VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XP2 BN2 B VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1

* x = a ? bn1 : b
XN3 X A BN1 VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XP3 X A B VDD sg13_lv_pmos w=0.42u l=0.13u ng=1

* xn = a ? b : bn2
XN4 XN A B VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XP4 XN A BN2 VDD sg13_lv_pmos w=0.42u l=0.13u ng=1

* s = ci ? xn : x
XN5 S CI XN VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XP5 S CI X VDD sg13_lv_pmos w=0.42u l=0.13u ng=1

* co = x ? ci : a
XN6 CO X CI VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XP6 CO X A VDD sg13_lv_pmos w=0.42u l=0.13u ng=1
.ends
