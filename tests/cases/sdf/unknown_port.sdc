# a load on a port that the test netlist does not have
set_load 0.05 [get_ports nothing]
