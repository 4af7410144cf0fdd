* fr_c2r_1 symmetric C-element with reset, Q = C(A, B), Q = 0 while RESET_B is low

.subckt fr_c2r_1 A B RESET_B Q VDD VSS
* pull-down of X: A.B + Q.(A+B), to VSS through the reset device
XNA1 X A m1 VSS sg13_lv_nmos w=0.73u l=0.13u ng=1
XNB1 m1 B s VSS sg13_lv_nmos w=0.73u l=0.13u ng=1
XNB2 X B m2 VSS sg13_lv_nmos w=0.73u l=0.13u ng=1
XNA2 m2 A s VSS sg13_lv_nmos w=0.73u l=0.13u ng=1
XNQ m1 Q m2 VSS sg13_lv_nmos w=0.73u l=0.13u ng=1
XNRST s RESET_B VSS VSS sg13_lv_nmos w=1.92u l=0.13u ng=2

* pull-up of X: A'.B' + Q'.(A'+B') + RESET_B'
XPA1 X A n1 VDD sg13_lv_pmos w=0.88u l=0.13u ng=1
XPB1 n1 B VDD VDD sg13_lv_pmos w=0.88u l=0.13u ng=1
XPB2 X B n2 VDD sg13_lv_pmos w=0.88u l=0.13u ng=1
XPA2 n2 A VDD VDD sg13_lv_pmos w=0.88u l=0.13u ng=1
XPQ n1 Q n2 VDD sg13_lv_pmos w=0.88u l=0.13u ng=1
XPRST X RESET_B VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1

* output inverter
XNO Q X VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XPO Q X VDD VDD sg13_lv_pmos w=0.92u l=0.13u ng=1
.ends
