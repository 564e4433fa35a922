set name pair
set slices {left right}
