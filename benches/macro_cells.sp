* DAWRA cells for the macro benches

.include ../cells/bitcell.sp
.include ../cells/precharge.sp
.include ../cells/write_driver.sp
.include ../cells/sense_amp.sp
.include ../cells/row_decoder.sp
.include ../cells/timing.sp
.include ../cells/column.sp
.include ../cells/control_latch.sp
.include ../cells/dawra.sp
