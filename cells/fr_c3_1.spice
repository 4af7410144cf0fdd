* fr_c3_1 three-input C-element, Q = C(A, B, C)

.subckt fr_c3_1 A B C Q VDD VSS
* pull-down of X: A.B.C + Q.(A+B+C)
XNC1 a2 C VSS VSS sg13_lv_nmos w=0.73u l=0.13u ng=1
XNB1 a1 B a2 VSS sg13_lv_nmos w=0.73u l=0.13u ng=1
XNA1 X A a1 VSS sg13_lv_nmos w=0.73u l=0.13u ng=1
XNA2 X A q1 VSS sg13_lv_nmos w=0.73u l=0.13u ng=1
XNB2 q1 B X VSS sg13_lv_nmos w=0.73u l=0.13u ng=1
XNC2 X C q1 VSS sg13_lv_nmos w=0.73u l=0.13u ng=1
XNQ q1 Q VSS VSS sg13_lv_nmos w=0.73u l=0.13u ng=1

* pull-up of X: A'.B'.C' + Q'.(A'+B'+C')
XPC1 b2 C VDD VDD sg13_lv_pmos w=1.01u l=0.13u ng=1
XPB1 b1 B b2 VDD sg13_lv_pmos w=1.01u l=0.13u ng=1
XPA1 X A b1 VDD sg13_lv_pmos w=1.01u l=0.13u ng=1
XPA2 X A r1 VDD sg13_lv_pmos w=1.01u l=0.13u ng=1
XPB2 r1 B X VDD sg13_lv_pmos w=1.01u l=0.13u ng=1
XPC2 X C r1 VDD sg13_lv_pmos w=1.01u l=0.13u ng=1
XPQ r1 Q VDD VDD sg13_lv_pmos w=1.01u l=0.13u ng=1

* output inverter
XNO Q X VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XPO Q X VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=1
.ends
