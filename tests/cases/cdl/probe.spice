* probe inverter pair, with every form the writer accepts

.SUBCKT probe Y A VDD VSS
XN1 n1 A VSS VSS SG13_LV_NMOS W=640n L=0.13u
XP1 n1 A VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
* a wide output stage written across two lines
XN2 Y n1 VSS VSS sg13_lv_nmos w=1.48u
+ l=130n ng=2
XP2 Y n1 VDD VDD sg13_lv_pmos w=2.24e-6 l=0.13u ng=2
.ENDS
