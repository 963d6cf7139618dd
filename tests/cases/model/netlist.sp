* netlist as signoff writes it
.subckt cell a b
r1 a b 2k
.ends cell
