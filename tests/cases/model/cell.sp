* cell: stands for a block that the netlist carries
.subckt cell a b
r1 a b 1k
.ends cell
