set name bits
set slices {left short}
