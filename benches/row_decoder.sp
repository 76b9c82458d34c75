DAWRA row decoder, wordline timing and write assist

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include ../cells/bitcell.sp
.include ../cells/row_decoder.sp
.param vdd=1.2
.option method=gear reltol=1e-4

* supplies, the decoder on its own source
VDD vdd 0 {vdd}
VDEC vdec 0 {vdd}

* address, counting 0 to 15 and back to 0, one step a cycle of 20 ns from 20 ns
VA0 a0_in 0 PULSE(0 {vdd} 40.3n 0.1n 0.1n 19.9n 40n)
VA1 a1_in 0 PULSE(0 {vdd} 60.3n 0.1n 0.1n 39.9n 80n)
VA2 a2_in 0 PULSE(0 {vdd} 100.3n 0.1n 0.1n 79.9n 160n)
VA3 a3_in 0 PULSE(0 {vdd} 180.3n 0.1n 0.1n 159.9n 320n)
VAN0 an0_in 0 PULSE({vdd} 0 40.3n 0.1n 0.1n 19.9n 40n)
VAN1 an1_in 0 PULSE({vdd} 0 60.3n 0.1n 0.1n 39.9n 80n)
VAN2 an2_in 0 PULSE({vdd} 0 100.3n 0.1n 0.1n 79.9n 160n)
VAN3 an3_in 0 PULSE({vdd} 0 180.3n 0.1n 0.1n 159.9n 320n)
XBA0 a0 a0_in vdd 0 sg13g2_buf_1
XBA1 a1 a1_in vdd 0 sg13g2_buf_1
XBA2 a2 a2_in vdd 0 sg13g2_buf_1
XBA3 a3 a3_in vdd 0 sg13g2_buf_1
XBAN0 an0 an0_in vdd 0 sg13g2_buf_1
XBAN1 an1 an1_in vdd 0 sg13g2_buf_1
XBAN2 an2 an2_in vdd 0 sg13g2_buf_1
XBAN3 an3 an3_in vdd 0 sg13g2_buf_1

* write enable for the first cycle only
VWE we_in 0 PWL(0 0 20.3n 0 20.4n {vdd} 40.3n {vdd} 40.4n 0)
XBWE we we_in vdd 0 sg13g2_buf_1

* wordline enable as the timing block shapes it at ss
* It rises 1.0 ns after the clock edge, 0.7 ns after the address. The first pulse is a
* write and lasts to the clock's fall. Every later one is a read of 1.5 ns.
VWLEN wl_en_in 0 PWL(0 0 21.0n 0 21.1n {vdd} 30.2n {vdd} 30.3n 0 40n 0 41.0n 0 41.1n {vdd} 42.5n {vdd} 42.6n 0 60n 0) r=40n
XBWLEN wl_en wl_en_in vdd 0 sg13g2_buf_4

* device under test
XDUT a0 a1 a2 a3 an0 an1 an2 an3 wl_en we
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ vddc0 vddc1 vddc2 vddc3 vddc4 vddc5 vddc6 vddc7 vddc8 vddc9 vddc10 vddc11 vddc12 vddc13 vddc14 vddc15
+ vdec 0 row_decoder

* row 0 with 16 cells and their bitlines, BL pulled low during the write
VBL bl_in 0 PWL(0 {vdd} 21.0n {vdd} 21.1n 0 30.2n 0 30.3n {vdd})
VBLB blb_in 0 {vdd}
XCOL0 wl0 vddc0 bl_in blb_in vdd 0 bench_column
XCOL1 wl0 vddc0 bl_in blb_in vdd 0 bench_column
XCOL2 wl0 vddc0 bl_in blb_in vdd 0 bench_column
XCOL3 wl0 vddc0 bl_in blb_in vdd 0 bench_column
XCOL4 wl0 vddc0 bl_in blb_in vdd 0 bench_column
XCOL5 wl0 vddc0 bl_in blb_in vdd 0 bench_column
XCOL6 wl0 vddc0 bl_in blb_in vdd 0 bench_column
XCOL7 wl0 vddc0 bl_in blb_in vdd 0 bench_column
XCOL8 wl0 vddc0 bl_in blb_in vdd 0 bench_column
XCOL9 wl0 vddc0 bl_in blb_in vdd 0 bench_column
XCOL10 wl0 vddc0 bl_in blb_in vdd 0 bench_column
XCOL11 wl0 vddc0 bl_in blb_in vdd 0 bench_column
XCOL12 wl0 vddc0 bl_in blb_in vdd 0 bench_column
XCOL13 wl0 vddc0 bl_in blb_in vdd 0 bench_column
XCOL14 wl0 vddc0 bl_in blb_in vdd 0 bench_column
XCOL15 wl0 vddc0 bl_in blb_in vdd 0 bench_column

* other rows, the access gates of their 16 cells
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

* one cell of row 0 with its bitline pair and drivers
.subckt bench_column WL VDDC BL_IN BLB_IN VDD VSS
XBL BL BL_IN VDD VSS sg13g2_buf_1
XBLB BLB BLB_IN VDD VSS sg13g2_buf_1
XWBL BL VSS cparasitic c=40f
XWBLB BLB VSS cparasitic c=40f
XCELL BL BLB WL VDDC VDD VSS bitcell
.ends bench_column

* access gates of one row's 16 cells
* Two wide gates, one over the cells' low nodes and one over their high nodes, stand for the 32
* access gates of 0.2 um. They keep the gate area and draw about 3% less charge at tt, with two
* devices in place of 32.
.subckt row_load WL VDD VSS
XLOW VSS WL VSS VSS sg13_lv_nmos w=3.2u l=0.13u as=0.96p ad=0.96p ps=8.4u pd=8.4u
XHIGH VDD WL VDD VSS sg13_lv_nmos w=3.2u l=0.13u as=0.96p ad=0.96p ps=8.4u pd=8.4u
.ends row_load

* start every cell of row 0 at Q high, so the write flips all 16
.ic v(xcol0.xcell.q)={vdd} v(xcol0.xcell.qbg)={vdd} v(xcol0.xcell.qb)=0 v(xcol0.xcell.qg)=0
.ic v(xcol1.xcell.q)={vdd} v(xcol1.xcell.qbg)={vdd} v(xcol1.xcell.qb)=0 v(xcol1.xcell.qg)=0
.ic v(xcol2.xcell.q)={vdd} v(xcol2.xcell.qbg)={vdd} v(xcol2.xcell.qb)=0 v(xcol2.xcell.qg)=0
.ic v(xcol3.xcell.q)={vdd} v(xcol3.xcell.qbg)={vdd} v(xcol3.xcell.qb)=0 v(xcol3.xcell.qg)=0
.ic v(xcol4.xcell.q)={vdd} v(xcol4.xcell.qbg)={vdd} v(xcol4.xcell.qb)=0 v(xcol4.xcell.qg)=0
.ic v(xcol5.xcell.q)={vdd} v(xcol5.xcell.qbg)={vdd} v(xcol5.xcell.qb)=0 v(xcol5.xcell.qg)=0
.ic v(xcol6.xcell.q)={vdd} v(xcol6.xcell.qbg)={vdd} v(xcol6.xcell.qb)=0 v(xcol6.xcell.qg)=0
.ic v(xcol7.xcell.q)={vdd} v(xcol7.xcell.qbg)={vdd} v(xcol7.xcell.qb)=0 v(xcol7.xcell.qg)=0
.ic v(xcol8.xcell.q)={vdd} v(xcol8.xcell.qbg)={vdd} v(xcol8.xcell.qb)=0 v(xcol8.xcell.qg)=0
.ic v(xcol9.xcell.q)={vdd} v(xcol9.xcell.qbg)={vdd} v(xcol9.xcell.qb)=0 v(xcol9.xcell.qg)=0
.ic v(xcol10.xcell.q)={vdd} v(xcol10.xcell.qbg)={vdd} v(xcol10.xcell.qb)=0 v(xcol10.xcell.qg)=0
.ic v(xcol11.xcell.q)={vdd} v(xcol11.xcell.qbg)={vdd} v(xcol11.xcell.qb)=0 v(xcol11.xcell.qg)=0
.ic v(xcol12.xcell.q)={vdd} v(xcol12.xcell.qbg)={vdd} v(xcol12.xcell.qb)=0 v(xcol12.xcell.qg)=0
.ic v(xcol13.xcell.q)={vdd} v(xcol13.xcell.qbg)={vdd} v(xcol13.xcell.qb)=0 v(xcol13.xcell.qg)=0
.ic v(xcol14.xcell.q)={vdd} v(xcol14.xcell.qbg)={vdd} v(xcol14.xcell.qb)=0 v(xcol14.xcell.qg)=0
.ic v(xcol15.xcell.q)={vdd} v(xcol15.xcell.qbg)={vdd} v(xcol15.xcell.qb)=0 v(xcol15.xcell.qg)=0

* write row 0, read rows 1 to 15, read row 0
* The write is the first access after the standby of the operating point, which is the
* slowest, because the wordline supply has settled below VDD.
.tran 20p 350n
.save v(wl_en) v(wl0) v(wl1) v(wl2) v(wl3) v(wl4) v(wl5) v(wl6) v(wl7) v(wl8) v(wl9) v(wl10) v(wl11) v(wl12)
+ v(wl13) v(wl14) v(wl15) v(vddc0) v(vddc1) v(xdut.xrow0.h) v(a0) v(xdut.x0) v(xdut.x3) i(vdec)
+ v(xcol0.xcell.q) v(xcol1.xcell.q) v(xcol2.xcell.q) v(xcol3.xcell.q) v(xcol4.xcell.q) v(xcol5.xcell.q)
+ v(xcol6.xcell.q) v(xcol7.xcell.q) v(xcol8.xcell.q) v(xcol9.xcell.q) v(xcol10.xcell.q) v(xcol11.xcell.q)
+ v(xcol12.xcell.q) v(xcol13.xcell.q) v(xcol14.xcell.q) v(xcol15.xcell.q)
+ v(xcol0.xcell.qb) v(xcol1.xcell.qb) v(xcol2.xcell.qb) v(xcol3.xcell.qb) v(xcol4.xcell.qb) v(xcol5.xcell.qb)
+ v(xcol6.xcell.qb) v(xcol7.xcell.qb) v(xcol8.xcell.qb) v(xcol9.xcell.qb) v(xcol10.xcell.qb) v(xcol11.xcell.qb)
+ v(xcol12.xcell.qb) v(xcol13.xcell.qb) v(xcol14.xcell.qb) v(xcol15.xcell.qb)

* wordline rise after WL_EN, every access
.meas tran r0 trig v(wl_en) val='vdd/2' rise=1 targ v(wl0) val='vdd/2' rise=1
.meas tran r1 trig v(wl_en) val='vdd/2' rise=2 targ v(wl1) val='vdd/2' rise=1
.meas tran r2 trig v(wl_en) val='vdd/2' rise=3 targ v(wl2) val='vdd/2' rise=1
.meas tran r3 trig v(wl_en) val='vdd/2' rise=4 targ v(wl3) val='vdd/2' rise=1
.meas tran r4 trig v(wl_en) val='vdd/2' rise=5 targ v(wl4) val='vdd/2' rise=1
.meas tran r5 trig v(wl_en) val='vdd/2' rise=6 targ v(wl5) val='vdd/2' rise=1
.meas tran r6 trig v(wl_en) val='vdd/2' rise=7 targ v(wl6) val='vdd/2' rise=1
.meas tran r7 trig v(wl_en) val='vdd/2' rise=8 targ v(wl7) val='vdd/2' rise=1
.meas tran r8 trig v(wl_en) val='vdd/2' rise=9 targ v(wl8) val='vdd/2' rise=1
.meas tran r9 trig v(wl_en) val='vdd/2' rise=10 targ v(wl9) val='vdd/2' rise=1
.meas tran r10 trig v(wl_en) val='vdd/2' rise=11 targ v(wl10) val='vdd/2' rise=1
.meas tran r11 trig v(wl_en) val='vdd/2' rise=12 targ v(wl11) val='vdd/2' rise=1
.meas tran r12 trig v(wl_en) val='vdd/2' rise=13 targ v(wl12) val='vdd/2' rise=1
.meas tran r13 trig v(wl_en) val='vdd/2' rise=14 targ v(wl13) val='vdd/2' rise=1
.meas tran r14 trig v(wl_en) val='vdd/2' rise=15 targ v(wl14) val='vdd/2' rise=1
.meas tran r15 trig v(wl_en) val='vdd/2' rise=16 targ v(wl15) val='vdd/2' rise=1
.meas tran r16 trig v(wl_en) val='vdd/2' rise=17 targ v(wl0) val='vdd/2' rise=2
.meas tran wl_rise_ns param='1e9*max(max(max(max(max(r0,r1),max(r2,r3)),max(max(r4,r5),max(r6,r7))),
+ max(max(max(r8,r9),max(r10,r11)),max(max(r12,r13),max(r14,r15)))),r16)'

* wordline fall after WL_EN, every access
.meas tran f0 trig v(wl_en) val='vdd/2' fall=1 targ v(wl0) val='vdd/2' fall=1
.meas tran f1 trig v(wl_en) val='vdd/2' fall=2 targ v(wl1) val='vdd/2' fall=1
.meas tran f2 trig v(wl_en) val='vdd/2' fall=3 targ v(wl2) val='vdd/2' fall=1
.meas tran f3 trig v(wl_en) val='vdd/2' fall=4 targ v(wl3) val='vdd/2' fall=1
.meas tran f4 trig v(wl_en) val='vdd/2' fall=5 targ v(wl4) val='vdd/2' fall=1
.meas tran f5 trig v(wl_en) val='vdd/2' fall=6 targ v(wl5) val='vdd/2' fall=1
.meas tran f6 trig v(wl_en) val='vdd/2' fall=7 targ v(wl6) val='vdd/2' fall=1
.meas tran f7 trig v(wl_en) val='vdd/2' fall=8 targ v(wl7) val='vdd/2' fall=1
.meas tran f8 trig v(wl_en) val='vdd/2' fall=9 targ v(wl8) val='vdd/2' fall=1
.meas tran f9 trig v(wl_en) val='vdd/2' fall=10 targ v(wl9) val='vdd/2' fall=1
.meas tran f10 trig v(wl_en) val='vdd/2' fall=11 targ v(wl10) val='vdd/2' fall=1
.meas tran f11 trig v(wl_en) val='vdd/2' fall=12 targ v(wl11) val='vdd/2' fall=1
.meas tran f12 trig v(wl_en) val='vdd/2' fall=13 targ v(wl12) val='vdd/2' fall=1
.meas tran f13 trig v(wl_en) val='vdd/2' fall=14 targ v(wl13) val='vdd/2' fall=1
.meas tran f14 trig v(wl_en) val='vdd/2' fall=15 targ v(wl14) val='vdd/2' fall=1
.meas tran f15 trig v(wl_en) val='vdd/2' fall=16 targ v(wl15) val='vdd/2' fall=1
.meas tran f16 trig v(wl_en) val='vdd/2' fall=17 targ v(wl0) val='vdd/2' fall=2
.meas tran wl_fall_ns param='1e9*max(max(max(max(max(f0,f1),max(f2,f3)),max(max(f4,f5),max(f6,f7))),
+ max(max(max(f8,f9),max(f10,f11)),max(max(f12,f13),max(f14,f15)))),f16)'

* A1:A0 lines settled after both address bits fall at 100 ns
.meas tran t_x0_up trig v(a0) val='vdd/2' fall=2 targ v(xdut.x0) val='0.9*vdd' rise=1
.meas tran t_x3_down trig v(a0) val='vdd/2' fall=2 targ v(xdut.x3) val='0.1*vdd' fall=1
.meas tran t_predecode_ns param='1e9*max(t_x0_up,t_x3_down)'

* unselected wordlines, each outside its own cycles
.meas tran g0a max v(wl0) from=0 to=20n
.meas tran g0b max v(wl0) from=40n to=340n
.meas tran g1a max v(wl1) from=0 to=40n
.meas tran g1b max v(wl1) from=60n to=350n
.meas tran g2a max v(wl2) from=0 to=60n
.meas tran g2b max v(wl2) from=80n to=350n
.meas tran g3a max v(wl3) from=0 to=80n
.meas tran g3b max v(wl3) from=100n to=350n
.meas tran g4a max v(wl4) from=0 to=100n
.meas tran g4b max v(wl4) from=120n to=350n
.meas tran g5a max v(wl5) from=0 to=120n
.meas tran g5b max v(wl5) from=140n to=350n
.meas tran g6a max v(wl6) from=0 to=140n
.meas tran g6b max v(wl6) from=160n to=350n
.meas tran g7a max v(wl7) from=0 to=160n
.meas tran g7b max v(wl7) from=180n to=350n
.meas tran g8a max v(wl8) from=0 to=180n
.meas tran g8b max v(wl8) from=200n to=350n
.meas tran g9a max v(wl9) from=0 to=200n
.meas tran g9b max v(wl9) from=220n to=350n
.meas tran g10a max v(wl10) from=0 to=220n
.meas tran g10b max v(wl10) from=240n to=350n
.meas tran g11a max v(wl11) from=0 to=240n
.meas tran g11b max v(wl11) from=260n to=350n
.meas tran g12a max v(wl12) from=0 to=260n
.meas tran g12b max v(wl12) from=280n to=350n
.meas tran g13a max v(wl13) from=0 to=280n
.meas tran g13b max v(wl13) from=300n to=350n
.meas tran g14a max v(wl14) from=0 to=300n
.meas tran g14b max v(wl14) from=320n to=350n
.meas tran g15a max v(wl15) from=0 to=320n
.meas tran g15b max v(wl15) from=340n to=350n
.meas tran wl_unselected_max_v param='max(max(max(max(max(g0a,g0b),max(g1a,g1b)),max(max(g2a,g2b),max(g3a,g3b))),
+ max(max(max(g4a,g4b),max(g5a,g5b)),max(max(g6a,g6b),max(g7a,g7b)))),
+ max(max(max(max(g8a,g8b),max(g9a,g9b)),max(max(g10a,g10b),max(g11a,g11b))),
+ max(max(max(g12a,g12b),max(g13a,g13b)),max(max(g14a,g14b),max(g15a,g15b)))))'
.meas tran wl_unselected_max_frac param='wl_unselected_max_v/vdd'

* row supply of the written row
.meas tran vddc_write_min_v min v(vddc0) from=20n to=31n
.meas tran t_wl0_fall when v(wl0)='vdd/2' fall=1
.meas tran t_vddc0_back when v(vddc0)='0.98*vdd' rise=last from=20n to=40n
.meas tran vddc_at_wl_fall_v find v(vddc0) when v(wl0)='vdd/2' fall=1
.meas tran vddc_return_ns param='max(0, 1e9*(t_vddc0_back - t_wl0_fall))'
.meas tran vddc_after_write_min_v min v(vddc0) from=32n to=40n
.meas tran vddc_next_access_v find v(vddc0) when v(wl_en)='vdd/2' rise=2
.meas tran header_gate_next_access_v find v(xdut.xrow0.h) when v(wl_en)='vdd/2' rise=2
.meas tran vddc_read_after_write_min_v min v(vddc1) from=40n to=60n

* cells of row 0 after the write
.meas tran q0 find v(xcol0.xcell.q) at=39n
.meas tran q1 find v(xcol1.xcell.q) at=39n
.meas tran q2 find v(xcol2.xcell.q) at=39n
.meas tran q3 find v(xcol3.xcell.q) at=39n
.meas tran q4 find v(xcol4.xcell.q) at=39n
.meas tran q5 find v(xcol5.xcell.q) at=39n
.meas tran q6 find v(xcol6.xcell.q) at=39n
.meas tran q7 find v(xcol7.xcell.q) at=39n
.meas tran q8 find v(xcol8.xcell.q) at=39n
.meas tran q9 find v(xcol9.xcell.q) at=39n
.meas tran q10 find v(xcol10.xcell.q) at=39n
.meas tran q11 find v(xcol11.xcell.q) at=39n
.meas tran q12 find v(xcol12.xcell.q) at=39n
.meas tran q13 find v(xcol13.xcell.q) at=39n
.meas tran q14 find v(xcol14.xcell.q) at=39n
.meas tran q15 find v(xcol15.xcell.q) at=39n
.meas tran qb0 find v(xcol0.xcell.qb) at=39n
.meas tran qb1 find v(xcol1.xcell.qb) at=39n
.meas tran qb2 find v(xcol2.xcell.qb) at=39n
.meas tran qb3 find v(xcol3.xcell.qb) at=39n
.meas tran qb4 find v(xcol4.xcell.qb) at=39n
.meas tran qb5 find v(xcol5.xcell.qb) at=39n
.meas tran qb6 find v(xcol6.xcell.qb) at=39n
.meas tran qb7 find v(xcol7.xcell.qb) at=39n
.meas tran qb8 find v(xcol8.xcell.qb) at=39n
.meas tran qb9 find v(xcol9.xcell.qb) at=39n
.meas tran qb10 find v(xcol10.xcell.qb) at=39n
.meas tran qb11 find v(xcol11.xcell.qb) at=39n
.meas tran qb12 find v(xcol12.xcell.qb) at=39n
.meas tran qb13 find v(xcol13.xcell.qb) at=39n
.meas tran qb14 find v(xcol14.xcell.qb) at=39n
.meas tran qb15 find v(xcol15.xcell.qb) at=39n
.meas tran bits_written param='(q0<vdd/2 && qb0>vdd/2) + (q1<vdd/2 && qb1>vdd/2) + (q2<vdd/2 && qb2>vdd/2)
+ + (q3<vdd/2 && qb3>vdd/2) + (q4<vdd/2 && qb4>vdd/2) + (q5<vdd/2 && qb5>vdd/2) + (q6<vdd/2 && qb6>vdd/2)
+ + (q7<vdd/2 && qb7>vdd/2) + (q8<vdd/2 && qb8>vdd/2) + (q9<vdd/2 && qb9>vdd/2) + (q10<vdd/2 && qb10>vdd/2)
+ + (q11<vdd/2 && qb11>vdd/2) + (q12<vdd/2 && qb12>vdd/2) + (q13<vdd/2 && qb13>vdd/2) + (q14<vdd/2 && qb14>vdd/2)
+ + (q15<vdd/2 && qb15>vdd/2)'

* decoder supply charge, the write cycle and the mean of the 15 read cycles
.meas tran q_write_fc integ par('-1e15*i(vdec)') from=20n to=40n
.meas tran q_read_total_fc integ par('-1e15*i(vdec)') from=40n to=340n
.meas tran q_read_fc param='q_read_total_fc/15'

.end
