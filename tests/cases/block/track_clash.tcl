set name track_clash
set slices {left clash}
