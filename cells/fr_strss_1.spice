* fr_strss_1 ring stage with set, Q = C(F, not R), Q = 1 while SET_B is low

.subckt fr_strss_1 F R SET_B Q VDD VSS
* R inverter
XNR rb R VSS VSS sg13_lv_nmos w=1.52u l=0.13u ng=2
XPR rb R VDD VDD sg13_lv_pmos w=2.28u l=0.13u ng=2

* pull-down of X: F.rb + Q.(F+rb)
XNA1 X F m1 VSS sg13_lv_nmos w=0.73u l=0.13u ng=1
XNB1 m1 rb VSS VSS sg13_lv_nmos w=0.73u l=0.13u ng=1
XNB2 X rb m2 VSS sg13_lv_nmos w=0.73u l=0.13u ng=1
XNA2 m2 F VSS VSS sg13_lv_nmos w=0.73u l=0.13u ng=1
XNQ m1 Q m2 VSS sg13_lv_nmos w=0.73u l=0.13u ng=1

* pull-up of X: F'.rb' + Q'.(F'+rb')
XPA1 X F n1 VDD sg13_lv_pmos w=1.01u l=0.13u ng=1
XPB1 n1 rb VDD VDD sg13_lv_pmos w=1.01u l=0.13u ng=1
XPB2 X rb n2 VDD sg13_lv_pmos w=1.01u l=0.13u ng=1
XPA2 n2 F VDD VDD sg13_lv_pmos w=1.01u l=0.13u ng=1
XPQ n1 Q n2 VDD sg13_lv_pmos w=1.01u l=0.13u ng=1

* output stage: Q = NAND(X, SET_B), the set device under the inverter's NMOS
XNO Q X t VSS sg13_lv_nmos w=2.4u l=0.13u ng=5
XNSET t SET_B VSS VSS sg13_lv_nmos w=4.6u l=0.13u ng=5
XPO Q X VDD VDD sg13_lv_pmos w=2.625u l=0.13u ng=5
XPSET Q SET_B VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
.ends
