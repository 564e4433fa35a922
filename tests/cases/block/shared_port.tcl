set name shared_port
set slices {left shared}
