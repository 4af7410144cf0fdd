* subcircuit headers for the schematic writer tests

.subckt fr_c2_1 A B Q VDD VSS
.ends
.subckt fr_strs_1 F R Q VDD VSS
.ends
.subckt fr_strss_1 F R SET_B
+ Q VDD VSS
.ends
.subckt sg13g2_inv_1 Y A VDD VSS
.ends
.subckt sg13g2_buf_1 X A VDD VSS
.ends
.subckt sg13g2_tielo L_LO VDD VSS
.ends
