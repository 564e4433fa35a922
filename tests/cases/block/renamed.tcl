set name renamed
set slices {left renamed}
