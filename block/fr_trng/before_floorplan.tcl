# Check and close the netlist

# Stop when an fr_ instance has no Liberty cell. OpenSTA would time it as a black box
# without an error.
source [file join [file dirname [info script]] .. liberty_check.tcl]
check_library_cells fr_*

# Mark every instance and net before floorplan. Without it, eliminate_dead_logic
# removes the spare cells and their tie cells, whose outputs drive nothing.
set_dont_touch [get_cells *]
set_dont_touch [get_nets *]
puts "dont_touch set on [llength [get_cells *]] instances and [llength [get_nets *]] nets"
