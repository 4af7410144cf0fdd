* fr_strsr_1 ring stage with reset, Q = C(F, not R), Q = 0 while RESET_B is low

.subckt fr_strsr_1 F R RESET_B Q VDD VSS
* R inverter
XNR rb R VSS VSS sg13_lv_nmos w=1.52u l=0.13u ng=2
XPR rb R VDD VDD sg13_lv_pmos w=2.28u l=0.13u ng=2

* pull-down of X: F.rb + Q.(F+rb), to VSS through the reset device
XNA1 X F m1 VSS sg13_lv_nmos w=0.73u l=0.13u ng=1
XNB1 m1 rb s VSS sg13_lv_nmos w=0.73u l=0.13u ng=1
XNB2 X rb m2 VSS sg13_lv_nmos w=0.73u l=0.13u ng=1
XNA2 m2 F s VSS sg13_lv_nmos w=0.73u l=0.13u ng=1
XNQ m1 Q m2 VSS sg13_lv_nmos w=0.73u l=0.13u ng=1
XNRST s RESET_B VSS VSS sg13_lv_nmos w=1.92u l=0.13u ng=2

* pull-up of X: F'.rb' + Q'.(F'+rb') + RESET_B'
XPA1 X F n1 VDD sg13_lv_pmos w=1.01u l=0.13u ng=1
XPB1 n1 rb VDD VDD sg13_lv_pmos w=1.01u l=0.13u ng=1
XPB2 X rb n2 VDD sg13_lv_pmos w=1.01u l=0.13u ng=1
XPA2 n2 F VDD VDD sg13_lv_pmos w=1.01u l=0.13u ng=1
XPQ n1 Q n2 VDD sg13_lv_pmos w=1.01u l=0.13u ng=1
XPRST X RESET_B VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1

* output inverter
XNO Q X VSS VSS sg13_lv_nmos w=1.92u l=0.13u ng=4
XPO Q X VDD VDD sg13_lv_pmos w=3.46u l=0.13u ng=4
.ends
