* load subcircuit
.subckt load a b
r1 a b 1k
.ends load
