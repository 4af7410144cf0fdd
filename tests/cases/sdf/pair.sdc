# SDF test conditions, off the Liberty grid so that the model's own delays cannot pass
set_input_transition 0.2 [all_inputs]
set_load 0.05 [get_ports q]
set_load 0.015 [get_ports y]
