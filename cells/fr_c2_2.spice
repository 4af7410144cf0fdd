* fr_c2_2 symmetric C-element with twice the output drive, Q = C(A, B)

.subckt fr_c2_2 A B Q VDD VSS
* pull-down of X: A.B + Q.(A+B)
XNA1 X A m1 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XNB1 m1 B VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XNB2 X B m2 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XNA2 m2 A VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XNQ m1 Q m2 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1

* pull-up of X: A'.B' + Q'.(A'+B')
XPA1 X A n1 VDD sg13_lv_pmos w=0.8u l=0.13u ng=1
XPB1 n1 B VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1
XPB2 X B n2 VDD sg13_lv_pmos w=0.8u l=0.13u ng=1
XPA2 n2 A VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1
XPQ n1 Q n2 VDD sg13_lv_pmos w=0.8u l=0.13u ng=1

* output inverter
XNO Q X VSS VSS sg13_lv_nmos w=1.02u l=0.13u ng=2
XPO Q X VDD VDD sg13_lv_pmos w=1.8u l=0.13u ng=2
.ends
