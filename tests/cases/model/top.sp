* top: a deck that includes one provided cell and one wiring file
.include cell.sp
.include wiring.sp
vsupply vdd 0 1.8
.end
