DAWRA standby current, clock stopped, whole macro

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include macro_cells.sp
.include stimuli/standby_stimulus.sp
.include macro_rig.sp
.param vdd=1.2

* take the current from a transient, long after the last edge
* The off stacks of the decoder and timing block settle from leakage alone over about 1 us,
* so the average starts 1.3 us after the clock stops.
.tran 0.5n {tstop}
.save i(vdd)
.meas tran i_standby_ua avg par('-i(vdd)*1e6') from=1.3810e-06 to=1.5810e-06
.end
