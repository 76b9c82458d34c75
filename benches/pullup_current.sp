DAWRA cell pull-up saturation current

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.include ../cells/bitcell.sp
.param vdd=1.2

* hold the cell's pull-up fully on with its drain at ground
Vdd vdd 0 {vdd}
Vbl bl 0 {vdd}
Vblb blb 0 {vdd}
Vwl wl 0 0
Xcell bl blb wl vdd vdd 0 bitcell
Vgate xcell.qg 0 0
Vdrain xcell.q 0 0

.control
op
let i_pullup_ua = i(vdrain)*1e6
print i_pullup_ua
.endc
.end
