set name no_slices
