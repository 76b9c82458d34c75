DAWRA read access, clock to Q into a flip-flop load, whole macro

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include macro_cells.sp
.include stimuli/access_stimulus.sp
.include macro_rig.sp
.param vdd=1.2

* read every output rising, then falling, after writes that flip all bits
.tran 0.5n {tstop}
.save v(clk) v(q0) v(q15) v(xdut.sae) v(xdut.xcol0.bl) v(xdut.xcol0.blb)
.meas tran t_rise_q0 trig v(clk) val='vdd/2' rise=4 targ v(q0) val='vdd/2' rise=1 td=8.1000e-08
.meas tran t_fall_q0 trig v(clk) val='vdd/2' rise=6 targ v(q0) val='vdd/2' fall=1 td=1.2100e-07
.meas tran t_rise_q15 trig v(clk) val='vdd/2' rise=4 targ v(q15) val='vdd/2' rise=1 td=8.1000e-08
.meas tran t_fall_q15 trig v(clk) val='vdd/2' rise=6 targ v(q15) val='vdd/2' fall=1 td=1.2100e-07
.meas tran t_access_ns param='max(max(t_rise_q0,t_fall_q0),max(t_rise_q15,t_fall_q15))*1e9'

* bitline split when the sense amplifiers fire
.meas tran split_rise_mv find par('abs(v(xdut.xcol0.bl)-v(xdut.xcol0.blb))*1e3') when v(xdut.sae)='vdd/2' rise=2
.meas tran split_fall_mv find par('abs(v(xdut.xcol0.bl)-v(xdut.xcol0.blb))*1e3') when v(xdut.sae)='vdd/2' rise=3
.meas tran split_min_mv param='min(split_rise_mv,split_fall_mv)'
.end
