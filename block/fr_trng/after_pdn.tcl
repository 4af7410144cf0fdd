# Close the instances again

set_dont_touch [get_cells *]
puts "dont_touch set again on [llength [get_cells *]] instances"
