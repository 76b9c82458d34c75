DAWRA bitcell and kit flip-flop leakage

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.include ../cells/bitcell.sp
.param vdd=1.2

* hold one cell with precharged bitlines
Vdd vdd 0 {vdd}
Vcell vddc 0 {vdd}
Vbl bl 0 {vdd}
Vblb blb 0 {vdd}
Vwl wl 0 0
Xcell bl blb wl vddc vdd 0 bitcell

* hold the kit flip-flop of the control registers with its clock stopped low
Vff vddff 0 {vdd}
Xff q 0 0 vddff vddff 0 sg13g2_dfrbpq_1

.ic v(xcell.q)={vdd} v(xcell.qg)=0 v(xcell.qb)=0 v(xcell.qbg)={vdd}
.tran 1n 200n
.meas tran i_cell_na avg par('-(i(vcell)+i(vbl)+i(vblb)+i(vdd))*1e9') from=150n to=200n
.meas tran i_flipflop_na avg par('-i(vff)*1e9') from=150n to=200n
.end
