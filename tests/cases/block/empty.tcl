set name empty
set slices {}
