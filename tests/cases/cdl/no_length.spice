* schematic with a device that has no length

.subckt no_length A Y VDD VSS
XN1 Y A VSS VSS sg13_lv_nmos w=0.5u ng=1
XP1 Y A VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1
.ends
