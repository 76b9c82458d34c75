DAWRA write completion, clock to both gate nodes within 10% of the rails, whole macro

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include macro_cells.sp
.include stimuli/write_stimulus.sp
.include macro_rig.sp
.param vdd=1.2

* write a word whose 16 bits all flip, both ways
.tran 0.5n {tstop}
.save v(clk) v(xdut.xcol0.xcell9.qg) v(xdut.xcol0.xcell9.qbg) v(xdut.xcol15.xcell9.qg) v(xdut.xcol15.xcell9.qbg)
.meas tran t_w2_c0_up trig v(clk) val='vdd/2' rise=3 targ v(xdut.xcol0.xcell9.qbg) val='0.9*vdd' rise=1 td=6.1000e-08
.meas tran t_w2_c0_down trig v(clk) val='vdd/2' rise=3 targ v(xdut.xcol0.xcell9.qg) val='0.1*vdd' fall=1 td=6.1000e-08
.meas tran t_w4_c0_up trig v(clk) val='vdd/2' rise=5 targ v(xdut.xcol0.xcell9.qg) val='0.9*vdd' rise=1 td=1.0100e-07
.meas tran t_w4_c0_down trig v(clk) val='vdd/2' rise=5 targ v(xdut.xcol0.xcell9.qbg) val='0.1*vdd' fall=1 td=1.0100e-07
.meas tran t_w2_c15_up trig v(clk) val='vdd/2' rise=3 targ v(xdut.xcol15.xcell9.qbg) val='0.9*vdd' rise=1 td=6.1000e-08
.meas tran t_w2_c15_down trig v(clk) val='vdd/2' rise=3 targ v(xdut.xcol15.xcell9.qg) val='0.1*vdd' fall=1 td=6.1000e-08
.meas tran t_w4_c15_up trig v(clk) val='vdd/2' rise=5 targ v(xdut.xcol15.xcell9.qg) val='0.9*vdd' rise=1 td=1.0100e-07
.meas tran t_w4_c15_down trig v(clk) val='vdd/2' rise=5 targ v(xdut.xcol15.xcell9.qbg) val='0.1*vdd' fall=1 td=1.0100e-07
.meas tran t_write_ns param='max(max(max(max(max(max(max(t_w2_c0_up,t_w2_c0_down),t_w4_c0_up),t_w4_c0_down),t_w2_c15_up),t_w2_c15_down),t_w4_c15_up),t_w4_c15_down)*1e9'
.end
