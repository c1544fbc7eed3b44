.subckt char_weak A Y VDD VSS
XN1 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XP1 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
* a divider against the pull-up holds a high y near 90 % of vdd, past both slew thresholds but short of its rail
R1 Y VSS 40k
.ends
