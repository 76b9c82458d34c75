DAWRA row decoder, standby current with its headers

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include ../cells/row_decoder.sp
.param vdd=1.2
.option method=gear reltol=1e-4

* supplies, the decoder on its own source
VDD vdd 0 {vdd}
VDEC vdec 0 {vdd}

* hold four addresses for 200 ns each with WL_EN low
* Rows 0, 5, 15 and 10 follow each other with WE low, high, low and high, so every address
* bit and WE is held at both levels.
VA0 a0_in 0 PWL(0 0 200n 0 200.1n {vdd} 600n {vdd} 600.1n 0)
VA1 a1_in 0 PWL(0 0 400n 0 400.1n {vdd})
VA2 a2_in 0 PWL(0 0 200n 0 200.1n {vdd} 600n {vdd} 600.1n 0)
VA3 a3_in 0 PWL(0 0 400n 0 400.1n {vdd})
VAN0 an0_in 0 PWL(0 {vdd} 200n {vdd} 200.1n 0 600n 0 600.1n {vdd})
VAN1 an1_in 0 PWL(0 {vdd} 400n {vdd} 400.1n 0)
VAN2 an2_in 0 PWL(0 {vdd} 200n {vdd} 200.1n 0 600n 0 600.1n {vdd})
VAN3 an3_in 0 PWL(0 {vdd} 400n {vdd} 400.1n 0)
XBA0 a0 a0_in vdd 0 sg13g2_buf_1
XBA1 a1 a1_in vdd 0 sg13g2_buf_1
XBA2 a2 a2_in vdd 0 sg13g2_buf_1
XBA3 a3 a3_in vdd 0 sg13g2_buf_1
XBAN0 an0 an0_in vdd 0 sg13g2_buf_1
XBAN1 an1 an1_in vdd 0 sg13g2_buf_1
XBAN2 an2 an2_in vdd 0 sg13g2_buf_1
XBAN3 an3 an3_in vdd 0 sg13g2_buf_1
VWE we_in 0 PWL(0 0 200n 0 200.1n {vdd} 400n {vdd} 400.1n 0 600n 0 600.1n {vdd})
XBWE we we_in vdd 0 sg13g2_buf_1
* one access of row 10 after the four holds
* The operating point starts the holds from the settled standby. After an access the
* wordline supply starts at VDD and settles over about a microsecond, so the current
* 150 ns after it is printed on its own.
VWLEN wl_en_in 0 PWL(0 0 801n 0 801.1n {vdd} 802.5n {vdd} 802.6n 0)
XBWLEN wl_en wl_en_in vdd 0 sg13g2_buf_4

* device under test
XDUT a0 a1 a2 a3 an0 an1 an2 an3 wl_en we
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ vddc0 vddc1 vddc2 vddc3 vddc4 vddc5 vddc6 vddc7 vddc8 vddc9 vddc10 vddc11 vddc12 vddc13 vddc14 vddc15
+ vdec 0 row_decoder

* access gates of every row
* The cells themselves stay off this bench, so that VDEC carries the decoder's current alone.
XLOAD0 wl0 vdd 0 row_load
XLOAD1 wl1 vdd 0 row_load
XLOAD2 wl2 vdd 0 row_load
XLOAD3 wl3 vdd 0 row_load
XLOAD4 wl4 vdd 0 row_load
XLOAD5 wl5 vdd 0 row_load
XLOAD6 wl6 vdd 0 row_load
XLOAD7 wl7 vdd 0 row_load
XLOAD8 wl8 vdd 0 row_load
XLOAD9 wl9 vdd 0 row_load
XLOAD10 wl10 vdd 0 row_load
XLOAD11 wl11 vdd 0 row_load
XLOAD12 wl12 vdd 0 row_load
XLOAD13 wl13 vdd 0 row_load
XLOAD14 wl14 vdd 0 row_load
XLOAD15 wl15 vdd 0 row_load

* access gates of one row's 16 cells, two wide gates for the 32 of 0.2 um
.subckt row_load WL VDD VSS
XLOW VSS WL VSS VSS sg13_lv_nmos w=3.2u l=0.13u as=0.96p ad=0.96p ps=8.4u pd=8.4u
XHIGH VDD WL VDD VSS sg13_lv_nmos w=3.2u l=0.13u as=0.96p ad=0.96p ps=8.4u pd=8.4u
.ends row_load

* average the last 50 ns of each hold
.tran 1n 1000n
.save i(vdec)
.meas tran idd_row0_na avg par('-1e9*i(vdec)') from=150n to=200n
.meas tran idd_row5_we_na avg par('-1e9*i(vdec)') from=350n to=400n
.meas tran idd_row15_na avg par('-1e9*i(vdec)') from=550n to=600n
.meas tran idd_row10_we_na avg par('-1e9*i(vdec)') from=750n to=800n
.meas tran idd_standby_na param='max(max(idd_row0_na,idd_row5_we_na),max(idd_row15_na,idd_row10_we_na))'
.meas tran idd_after_access_na avg par('-1e9*i(vdec)') from=950n to=1000n

.end
