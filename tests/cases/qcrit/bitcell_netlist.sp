* project subcircuits for hand runs
.include ../../../cells/bitcell.sp
