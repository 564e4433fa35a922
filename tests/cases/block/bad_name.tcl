set name {pair of slices}
set slices {left right}
