set name missing_slice
set slices {left absent}
