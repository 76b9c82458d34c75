DAWRA column alone, a write and read-back of both values in one cell

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include ../cells/bitcell.sp
.include ../cells/precharge.sp
.include ../cells/write_driver.sp
.include ../cells/sense_amp.sp
.include ../cells/column.sp
.param vdd=1.2

* supplies
VDD vdd 0 {vdd}
VDDB vddb 0 {vdd}

* Row 3 is written and read. The other wordlines share one driver held low, and every row
* supply one driver held high, as the decoder's headers would.
VWL3 wl3_src 0 PWL(0 0 10.2n 0 10.3n {vdd} 22n {vdd} 22.1n 0 30.2n 0 30.3n {vdd} 32.2n {vdd} 32.3n 0
+ 50.2n 0 50.3n {vdd} 62n {vdd} 62.1n 0 70.2n 0 70.3n {vdd} 72.2n {vdd} 72.3n 0)
VPCH pch_src 0 PWL(0 0 10n 0 10.1n {vdd} 22.5n {vdd} 22.6n 0 30n 0 30.1n {vdd} 38n {vdd} 38.1n 0
+ 50n 0 50.1n {vdd} 62.5n {vdd} 62.6n 0 70n 0 70.1n {vdd} 78n {vdd} 78.1n 0)
VDLE dle_src 0 PWL(0 0 0.5n 0 0.6n {vdd} 9.5n {vdd} 9.6n 0 40.6n 0 40.7n {vdd} 49.5n {vdd} 49.6n 0)
VWEN wen_src 0 PWL(0 0 10.2n 0 10.3n {vdd} 22n {vdd} 22.1n 0 50.2n 0 50.3n {vdd} 62n {vdd} 62.1n 0)
VSAE sae_src 0 PWL(0 0 32n 0 32.1n {vdd} 38n {vdd} 38.1n 0 72n 0 72.1n {vdd} 78n {vdd} 78.1n 0)
VD d_src 0 PWL(0 {vdd} 40.3n {vdd} 40.4n 0)
VOFF off_src 0 0
VON on_src 0 {vdd}

* drivers
XBWL3 wl3 wl3_src vddb 0 sg13g2_buf_4
XBWL wl_off off_src vddb 0 sg13g2_buf_4
XBVDDC vddc on_src vddb 0 sg13g2_buf_4
XBPCH pch_n pch_src vddb 0 sg13g2_buf_4
XBDLE dle dle_src vddb 0 sg13g2_buf_4
XBWEN wen wen_src vddb 0 sg13g2_buf_4
XBSAE sae sae_src vddb 0 sg13g2_buf_4
XBISO iso sae_src vddb 0 sg13g2_buf_4
XBD d d_src vddb 0 sg13g2_buf_1

XCOL wl_off wl_off wl_off wl3 wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off
+ vddc vddc vddc vddc vddc vddc vddc vddc vddc vddc vddc vddc vddc vddc vddc vddc
+ pch_n dle wen sae iso d q vdd 0 column

* output into a flip-flop input, clock held low
XLOAD lq lqn 0 q vddb vddb 0 sg13g2_dfrbp_1

* read back 1, then 0
.tran 0.1n 80n
.save v(q)
.meas tran q_one find v(q) at=37n
.meas tran q_zero find v(q) at=77n
.meas tran bits_correct param='(q_one > 0.9*vdd ? 1 : 0) + (q_zero < 0.1*vdd ? 1 : 0)'
.end
