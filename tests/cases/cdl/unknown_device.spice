* schematic with a device the library does not use

.subckt unknown_device A Y VDD VSS
XN1 Y A VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XP1 Y A VDD VDD sg13_hv_pmos w=0.8u l=0.45u ng=1
.ends
