* wiring: a top cell that only wires the block
.include cell.sp
.subckt wiring a b
xcell a b cell
.ends wiring
