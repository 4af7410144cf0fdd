# Stage netlist

# Write the supply pins as well, so that netcompare can check every instance's VDD and VSS.
read_db $::env(STAGE_ODB)
write_verilog -include_pwr_gnd $::env(STAGE_NETLIST)
