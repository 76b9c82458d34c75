DAWRA CPU time of one column with the timing block

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include ../cells/bitcell.sp
.include ../cells/precharge.sp
.include ../cells/write_driver.sp
.include ../cells/sense_amp.sp
.include ../cells/row_decoder.sp
.include ../cells/timing.sp
.include ../cells/column.sp
.include ../cells/control_latch.sp
.include stimuli/column_cpu_stimulus.sp
.param vdd=1.2

.include column_rig.sp

* time four cycles
.tran 20n {tstop}
.control
save v(q0)
run
rusage time
.endc
.end
