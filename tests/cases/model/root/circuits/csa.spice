* the block itself: left out, the netlist brings it
.subckt csa a b
.ends
