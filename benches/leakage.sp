DAWRA standby leakage of each block alone, clock stopped low

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include ../cells/bitcell.sp
.include ../cells/precharge.sp
.include ../cells/write_driver.sp
.include ../cells/sense_amp.sp
.include ../cells/control_latch.sp
.include ../cells/row_decoder.sp
.include ../cells/timing.sp
.param vdd=1.2

* bench supply for the input buffers
VDDB vddb 0 {vdd}
Vhigh high_src 0 {vdd}
Vlow low_src 0 0
XBHIGH high high_src vddb 0 sg13g2_buf_1
XBLOW low low_src vddb 0 sg13g2_buf_1

* one cell holding a 1 with precharged bitlines
VCELL vcell 0 {vdd}
XCELL vcell vcell low vcell vcell 0 bitcell

* one column's periphery: precharge on, latches closed, D differing from the stored bit
VCOLUMN vcolumn 0 {vdd}
XPCH bl blb low vcolumn precharge
XWD high low low bl blb vcolumn 0 write_driver
XSA bl blb low low q vcolumn 0 sense_amp
XQLOAD qload qnload 0 q vddb vddb 0 sg13g2_dfrbp_1

* one control latch, open as the stopped clock leaves it, with D low
VLATCH vlatch 0 {vdd}
XLATCH low high high lq lqn vlatch 0 control_latch

* decoder and its headers with the wordlines off, row 5 addressed for a write
VDECODER vdecoder 0 {vdd}
XDEC high low high low low high low high low high
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ vddc0 vddc1 vddc2 vddc3 vddc4 vddc5 vddc6 vddc7 vddc8 vddc9 vddc10 vddc11 vddc12 vddc13 vddc14 vddc15
+ vdecoder 0 row_decoder

* timing block with the clock stopped low, CE low and WE high
VTIMING vtiming 0 {vdd}
XTIM low low high high high pch_n wl_en sae iso wen dle cle vtiming 0 timing

* start every latch from a stored state
.ic v(xcell.q)={vdd} v(xcell.qbg)={vdd} v(xcell.qb)=0 v(xcell.qg)=0
.ic v(xwd.lq)=0 v(xwd.lqbg)=0 v(xwd.lqb)={vdd} v(xwd.lqg)={vdd}
.ic v(xsa.oq)={vdd} v(xsa.oqbg)={vdd} v(xsa.oqb)=0 v(xsa.oqg)=0

* take the currents from a transient, long after the start
* Off stacks settle from leakage alone over about 1 us, so the average starts at 1.5 us.
.tran 1n 2u
.meas tran i_cell_na avg par('-i(vcell)*1e9') from=1.5u to=2u
.meas tran i_column_na avg par('-i(vcolumn)*1e9') from=1.5u to=2u
.meas tran i_control_latch_na avg par('-i(vlatch)*1e9') from=1.5u to=2u
.meas tran i_decoder_na avg par('-i(vdecoder)*1e9') from=1.5u to=2u
.meas tran i_timing_na avg par('-i(vtiming)*1e9') from=1.5u to=2u
.meas tran i_macro_ua param='(256*i_cell_na+16*i_column_na+6*i_control_latch_na+i_decoder_na+i_timing_na)/1000'
.end
