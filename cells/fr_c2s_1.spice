* fr_c2s_1 symmetric C-element with set, Q = C(A, B), Q = 1 while SET_B is low

.subckt fr_c2s_1 A B SET_B Q VDD VSS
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

* output stage: Q = NAND(X, SET_B), the set device under the inverter's NMOS
XNO Q X t VSS sg13_lv_nmos w=1.0u l=0.13u ng=2
XNSET t SET_B VSS VSS sg13_lv_nmos w=0.96u l=0.13u ng=1
XPO Q X VDD VDD sg13_lv_pmos w=1.04u l=0.13u ng=2
XPSET Q SET_B VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
.ends
