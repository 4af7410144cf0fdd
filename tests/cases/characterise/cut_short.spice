* fr_c2_1 cut off before its .ends
.subckt fr_c2_1 A B Q VDD VSS
XNA1 X A m1 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
