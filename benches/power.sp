DAWRA average power, reads and writes alternating, whole macro

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include macro_cells.sp
.include stimuli/power_stimulus.sp
.include macro_rig.sp
.param vdd=1.2

* average over four write and read pairs after the first pair
.tran 0.5n {tstop}
.save i(vdd)
.meas tran i_avg_ua avg par('-i(vdd)*1e6') from=6.1000e-08 to=2.2100e-07
.meas tran p_avg_uw param='i_avg_ua*vdd'
.end
