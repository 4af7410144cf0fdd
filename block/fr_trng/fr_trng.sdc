# fr_trng constraints

# The rings and the pipeline are self-timed. sample_clk is not declared as a clock,
# because it samples a free-running ring that no clock can time, and so CTS adds no buffer
# to it and the netlist stays as written.
current_design fr_trng
