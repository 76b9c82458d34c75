* fs corner header for hand runs
.lib cornerMOSlv.lib mos_fs
.lib cornerRES.lib res_bcs
.lib cornerCAP.lib cap_bcs
.temp 125
.param vdd=1.08
