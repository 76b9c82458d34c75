DAWRA reset asserted during a write, whole macro

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include macro_cells.sp
.include stimuli/reset_stimulus.sp
.include macro_rig.sp
.param vdd=1.2

* read word 0 back after a reset that cut a write of word 5
.tran 20n {tstop}
.control
save v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
run
rusage time
linearize
set wr_singlescale
set wr_vecnames
wrdata reset_q.txt v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
.endc
.end
