DAWRA checkerboard and inverse pattern, whole macro

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include macro_cells.sp
.include stimuli/pattern_stimulus.sp
.include macro_rig.sp
.param vdd=1.2

* sample Q at the end of every cycle, 1 ns before the next edge
.tran 20n {tstop}
.control
save v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
run
rusage time
linearize
set wr_singlescale
set wr_vecnames
wrdata pattern_q.txt v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
.endc
.end
