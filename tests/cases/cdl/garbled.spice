* garbled schematic, a device line cut short

.subckt garbled A Y VDD VSS
XN1 Y A VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XP1 Y A VDD sg13_lv_pmos w=0.8u l=0.13u ng=1
.ends
