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
.tran 0.5n {tstop}
.save i(vdd)
.meas tran i_standby_ua avg par('-i(vdd)*1e6') from=1.8100e-07 to=2.8100e-07
.end
