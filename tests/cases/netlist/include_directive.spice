** a cell netlist that includes another file
.subckt pulls A VGND
.include other.spice
.ends
