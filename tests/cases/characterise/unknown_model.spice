* fr_c2_1 with a device of a model that the kit does not have
.subckt fr_c2_1 A B Q VDD VSS
XN Q A VSS VSS nokit_nmos w=0.5u l=0.13u
.ends
