# Y of right leaves on track 1, where A of left enters.
set name reversed
set slices {right left}
