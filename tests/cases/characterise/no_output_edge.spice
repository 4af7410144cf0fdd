* fr_c2_1 with its output held low by a resistor, so no output edge can be measured
.subckt fr_c2_1 A B Q VDD VSS
RHOLD Q VSS 1k
RA A VSS 1meg
RB B VSS 1meg
.ends
