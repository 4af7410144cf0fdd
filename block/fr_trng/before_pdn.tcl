# Open the instances to global_connect

# global_connect skips every dont_touch instance, which would leave the cells'
# VDD and VSS pins off the supply nets. The mark is set again after the grid.
unset_dont_touch [get_cells *]
