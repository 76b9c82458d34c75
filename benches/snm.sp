DAWRA bitcell read and hold static noise margin

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.include ../cells/bitcell.sp
.param vdd=1.2

* cell with precharged bitlines
Vdd vdd 0 {vdd}
Vbl bl 0 {vdd}
Vblb blb 0 {vdd}
Vwl wl 0 {vdd}
Xcell bl blb wl vdd vdd 0 bitcell

* force one storage node at a time through a resistor that alter opens
Vsweep sweep 0 0
Eforce force 0 sweep 0 {vdd}
Rqb force xcell.qb 1m
Rq force xcell.q 1e12

.control
set wr_vecnames
set wr_singlescale
dc vsweep 0 1 0.005
wrdata snm_read_a.txt v(force) v(xcell.q)
alter rqb 1e12
alter rq 1m
dc vsweep 0 1 0.005
wrdata snm_read_b.txt v(force) v(xcell.qb)
alter vwl dc=0
dc vsweep 0 1 0.005
wrdata snm_hold_b.txt v(force) v(xcell.qb)
alter rq 1e12
alter rqb 1m
dc vsweep 0 1 0.005
wrdata snm_hold_a.txt v(force) v(xcell.q)
.endc
.end
