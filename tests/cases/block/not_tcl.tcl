set name not_tcl
set slices {left right
