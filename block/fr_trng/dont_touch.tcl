# Keep the netlist as written

# Mark every instance and net before floorplan. Without it, eliminate_dead_logic
# removes the spare cells and their tie cells, whose outputs drive nothing.
set_dont_touch [get_cells *]
set_dont_touch [get_nets *]
puts "dont_touch set on [llength [get_cells *]] instances and [llength [get_nets *]] nets"
