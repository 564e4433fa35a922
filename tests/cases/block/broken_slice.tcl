set name broken_slice
set slices {left broken}
