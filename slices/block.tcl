set name bus_block

# Left to right. Each slice is NAME/slice.tcl in this folder.
set slices {bus4_16 bus2_16}
