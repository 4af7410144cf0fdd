* fr_strs_1 ring stage, Q = C(F, not R)

.subckt fr_strs_1 F R Q VDD VSS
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

* output inverter
XNO Q X VSS VSS sg13_lv_nmos w=1.44u l=0.13u ng=3
XPO Q X VDD VDD sg13_lv_pmos w=2.205u l=0.13u ng=3
.ends
