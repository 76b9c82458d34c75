DAWRA write margin, every sample past its point of no return before the wordline closes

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
.include stimuli/write_margin_stimulus.sp
.param vdd=1.2

* raise the wcs sheet resistance by three local sigmas
* The kit's mismatch model gives the 0.5 by 52 um cell resistor a local sigma of 1.14 %.
* The value holds only at the wcs corners, where this bench runs.
.param rsh_rhigh = {1700 * (1 + 3 * 0.0114)}

.include column_rig.sp

* write ones, then zeros, into word 0
.tran 0.5n {tstop}
.save v(wl0) v(xcol.xcell0.qg) v(xcol.xcell0.qbg)
.meas tran t_pnr1 when v(xcol.xcell0.qbg)='vdd/2' rise=1 td=21n
.meas tran t_close1 when v(wl0)='vdd/2' fall=1 td=21n
.meas tran t_pnr0 when v(xcol.xcell0.qg)='vdd/2' rise=1 td=41n
.meas tran t_close0 when v(wl0)='vdd/2' fall=1 td=41n
.meas tran margin_ns param='min(t_close1-t_pnr1,t_close0-t_pnr0)*1e9'
.end
