set name twice
set slices {left left}
