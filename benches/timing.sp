DAWRA timing block, read, write, idle, reset and standby

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include ../cells/timing.sp
.param vdd=1.2
.option klu method=gear reltol=1e-4

* supply the block on its own source, and the load nMOS through VLOADN
VDD vdd 0 {vdd}
VTIM vtim 0 {vdd}
VLOADN vssl 0 0

* drive the clock: three writes, three reads, an idle cycle, a write cut by reset, then standby
VCLK clk_in 0 PWL(0 0 5n 0 5.1n {vdd} 15n {vdd} 15.1n 0 25n 0 25.1n {vdd} 35n {vdd} 35.1n 0
+ 45n 0 45.1n {vdd} 55n {vdd} 55.1n 0 65n 0 65.1n {vdd} 75n {vdd} 75.1n 0
+ 85n 0 85.1n {vdd} 95n {vdd} 95.1n 0 105n 0 105.1n {vdd} 115n {vdd} 115.1n 0
+ 125n 0 125.1n {vdd} 135n {vdd} 135.1n 0 145n 0 145.1n {vdd} 155n {vdd} 155.1n 0)
XBCLK clk clk_in vdd 0 sg13g2_buf_4

* drive the control latch outputs 3 ns after each falling edge
* CE drops 1 ns after RST_N falls, as the reset of the control latches would clear it.
VCE ce_in 0 PWL(0 {vdd} 118n {vdd} 118.1n 0 138n 0 138.1n {vdd} 148n {vdd} 148.1n 0)
VWE we_in 0 PWL(0 {vdd} 58n {vdd} 58.1n 0 138n 0 138.1n {vdd} 158n {vdd} 158.1n 0
+ 1400n 0 1400.1n {vdd})
VRST rst_in 0 PWL(0 {vdd} 147n {vdd} 147.1n 0 149n 0 149.1n {vdd} 160n {vdd} 160.1n 0
+ 162n 0 162.1n {vdd})
XBCE ce ce_in vdd 0 sg13g2_buf_1
XBWE we we_in vdd 0 sg13g2_buf_1
XBRST rst_n rst_in vdd 0 sg13g2_buf_1

* device under test
* the WE pin and the latched WE are the same net here
XDUT clk ce we we rst_n pch_n wl_en sae iso wen dle cle vtim 0 timing

* precharge and equalise gates of 16 columns
XLPCH vdd pch_n vdd vdd sg13_lv_pmos w=40u l=0.13u ng=40 as=12p ad=12p ps=80.6u pd=80.6u
XWPCH pch_n 0 cparasitic c=40f

* gated predecoder
XLWLN vssl wl_en vssl vssl sg13_lv_nmos w=4u l=0.13u ng=4 as=1.2p ad=1.2p ps=8.6u pd=8.6u
XLWLP vdd wl_en vdd vdd sg13_lv_pmos w=4u l=0.13u ng=4 as=1.2p ad=1.2p ps=8.6u pd=8.6u
XWWL wl_en 0 cparasitic c=40f

* 16 sense amplifiers
XLSAN vssl sae vssl vssl sg13_lv_nmos w=48u l=0.13u ng=16 as=14.4p ad=14.4p ps=96.6u pd=96.6u
XLSAP vdd sae vdd vdd sg13_lv_pmos w=16u l=0.13u ng=16 as=4.8p ad=4.8p ps=32.6u pd=32.6u
XWSAE sae 0 cparasitic c=40f

* 32 isolation devices
XLISO vdd iso vdd vdd sg13_lv_pmos w=16u l=0.13u ng=32 as=4.8p ad=4.8p ps=32.6u pd=32.6u
XWISO iso 0 cparasitic c=40f

* 16 write drivers
XLWENN vssl wen vssl vssl sg13_lv_nmos w=48u l=0.13u ng=16 as=14.4p ad=14.4p ps=96.6u pd=96.6u
XLWENP vdd wen vdd vdd sg13_lv_pmos w=16u l=0.13u ng=16 as=4.8p ad=4.8p ps=32.6u pd=32.6u
XWWEN wen 0 cparasitic c=40f

* 16 data latches
XLDLEN vssl dle vssl vssl sg13_lv_nmos w=32u l=0.13u ng=16 as=9.6p ad=9.6p ps=64.6u pd=64.6u
XLDLEP vdd dle vdd vdd sg13_lv_pmos w=32u l=0.13u ng=16 as=9.6p ad=9.6p ps=64.6u pd=64.6u
XWDLE dle 0 cparasitic c=40f

* 6 control latches
XLCLEN vssl cle vssl vssl sg13_lv_nmos w=6u l=0.13u ng=6 as=1.8p ad=1.8p ps=12.6u pd=12.6u
XLCLEP vdd cle vdd vdd sg13_lv_pmos w=6u l=0.13u ng=6 as=1.8p ad=1.8p ps=12.6u pd=12.6u
XWCLE cle 0 cparasitic c=20f

.save v(clk) v(rst_n) v(pch_n) v(wl_en) v(sae) v(iso) v(wen) v(dle) v(cle) i(vtim) i(vloadn)
.tran 10p 2000n 0 0.5n

* rising edge: first cycle out of the operating point, a write, a read
.meas tran t_pch_1 trig v(clk) val={vdd/2} rise=1 targ v(pch_n) val={vdd/2} rise=1
.meas tran t_iso_1 trig v(clk) val={vdd/2} rise=1 targ v(iso) val={vdd/2} rise=1
.meas tran t_wl_1 trig v(clk) val={vdd/2} rise=1 targ v(wl_en) val={vdd/2} rise=1
.meas tran t_wen_1 trig v(clk) val={vdd/2} rise=1 targ v(wen) val={vdd/2} rise=1
.meas tran t_cle_1 trig v(clk) val={vdd/2} rise=1 targ v(cle) val={vdd/2} fall=1
.meas tran t_dle_1 trig v(clk) val={vdd/2} rise=1 targ v(dle) val={vdd/2} fall=1
.meas tran t_pch_w trig v(clk) val={vdd/2} rise=2 targ v(pch_n) val={vdd/2} rise=1 td=24n
.meas tran t_iso_w trig v(clk) val={vdd/2} rise=2 targ v(iso) val={vdd/2} rise=1 td=24n
.meas tran t_wl_w trig v(clk) val={vdd/2} rise=2 targ v(wl_en) val={vdd/2} rise=1 td=24n
.meas tran t_wen_w trig v(clk) val={vdd/2} rise=2 targ v(wen) val={vdd/2} rise=1 td=24n
.meas tran t_cle_w trig v(clk) val={vdd/2} rise=2 targ v(cle) val={vdd/2} fall=1 td=24n
.meas tran t_dle_w trig v(clk) val={vdd/2} rise=2 targ v(dle) val={vdd/2} fall=1 td=24n
.meas tran t_pch_r trig v(clk) val={vdd/2} rise=5 targ v(pch_n) val={vdd/2} rise=1 td=84n
.meas tran t_wl_r trig v(clk) val={vdd/2} rise=5 targ v(wl_en) val={vdd/2} rise=1 td=84n
.meas tran t_cle_r trig v(clk) val={vdd/2} rise=5 targ v(cle) val={vdd/2} fall=1 td=84n
.meas tran t_sae_r trig v(clk) val={vdd/2} rise=5 targ v(sae) val={vdd/2} rise=1 td=84n
.meas tran t_iso_r trig v(clk) val={vdd/2} rise=5 targ v(iso) val={vdd/2} rise=1 td=84n
.meas tran t_wlc_r trig v(clk) val={vdd/2} rise=5 targ v(wl_en) val={vdd/2} fall=1 td=84n
.meas tran t_pch_ns param='max(max(t_pch_1,t_pch_w),t_pch_r)*1e9'
.meas tran t_iso_write_ns param='max(t_iso_1,t_iso_w)*1e9'
.meas tran t_wl_ns param='max(max(t_wl_1,t_wl_w),t_wl_r)*1e9'
.meas tran t_wen_ns param='max(t_wen_1,t_wen_w)*1e9'
.meas tran t_sae_ns param='t_sae_r*1e9'
.meas tran t_cle_fall_ns param='max(max(t_cle_1,t_cle_w),t_cle_r)*1e9'
.meas tran t_dle_fall_ns param='max(t_dle_1,t_dle_w)*1e9'

* order at the rising edge: WL_EN after PCH_N, WEN after ISO, ISO and WL_EN close with SAE on reads
.meas tran wl_after_pch_ns param='min(min(t_wl_1-t_pch_1,t_wl_w-t_pch_w),t_wl_r-t_pch_r)*1e9'
.meas tran wen_after_iso_ns param='min(t_wen_1-t_iso_1,t_wen_w-t_iso_w)*1e9'
.meas tran iso_after_sae_ns param='(t_iso_r-t_sae_r)*1e9'
.meas tran wl_close_after_sae_ns param='(t_wlc_r-t_sae_r)*1e9'

* falling edge of the write: lines off, then precharge and the latch enables
.meas tran tf_clk_w when v(clk)={vdd/2} fall=2
.meas tran tf_wl_w when v(wl_en)={vdd/2} fall=1 td=34n
.meas tran tf_wen_w when v(wen)={vdd/2} fall=1 td=34n
.meas tran tf_pch_w when v(pch_n)={vdd/2} fall=1 td=34n
.meas tran tf_cle_w when v(cle)={vdd/2} rise=1 td=34n
.meas tran tf_dle_w when v(dle)={vdd/2} rise=1 td=34n
.meas tran tf_off_w param='max(tf_wl_w,tf_wen_w)'
.meas tran pch_gap_ns param='(tf_pch_w-tf_off_w)*1e9'
.meas tran cle_gap_ns param='(tf_cle_w-tf_off_w)*1e9'
.meas tran dle_gap_ns param='(tf_dle_w-tf_off_w)*1e9'

* falling edge of the read
.meas tran tf_clk_r when v(clk)={vdd/2} fall=5
.meas tran tf_pch_r when v(pch_n)={vdd/2} fall=1 td=94n
.meas tran tf_cle_r when v(cle)={vdd/2} rise=1 td=94n
.meas tran t_pch_fall_ns param='max(tf_pch_w-tf_clk_w,tf_pch_r-tf_clk_r)*1e9'
.meas tran t_cle_rise_ns param='max(tf_cle_w-tf_clk_w,tf_cle_r-tf_clk_r)*1e9'
.meas tran t_dle_rise_ns param='(tf_dle_w-tf_clk_w)*1e9'

* reset while the wordline is open, then while the control latches are open
.meas tran t_rst_wl trig v(rst_n) val={vdd/2} fall=1 targ v(wl_en) val={vdd/2} fall=1 td=146n
.meas tran t_rst_cle trig v(rst_n) val={vdd/2} fall=2 targ v(cle) val={vdd/2} fall=1 td=159n
.meas tran t_rst_wl_ns param='t_rst_wl*1e9'
.meas tran t_rst_cle_ns param='t_rst_cle*1e9'

* lines that must stay low: SAE on writes, WEN and DLE on reads, every line on the idle cycle
.meas tran max_sae_write max v(sae) from=1n to=58n
.meas tran max_wen_read max v(wen) from=59n to=124n
.meas tran max_dle_read max v(dle) from=61n to=137n
.meas tran max_wl_idle max v(wl_en) from=124n to=137n
.meas tran max_pch_idle max v(pch_n) from=124n to=137n
.meas tran max_iso_idle max v(iso) from=124n to=137n
.meas tran max_sae_idle max v(sae) from=124n to=137n
.meas tran max_wen_idle max v(wen) from=124n to=137n
.meas tran glitches param='(max_sae_write>vdd/10)+(max_wen_read>vdd/10)+(max_dle_read>vdd/10)+(max_wl_idle>vdd/10)+(max_pch_idle>vdd/10)+(max_iso_idle>vdd/10)+(max_sae_idle>vdd/10)+(max_wen_idle>vdd/10)'

* supply charge of the block over one cycle of a run of writes and of a run of reads
.meas tran q_write integ i(vtim) from=24.5n to=44.5n
.meas tran q_read integ i(vtim) from=84.5n to=104.5n
.meas tran q_write_fc param='-q_write*1e15'
.meas tran q_read_fc param='-q_read*1e15'

* standby current with the clock stopped low, WE low and then WE high
* The block supply also feeds the gate current of the load nMOS on the lines that stay high (DLE, CLE),
* so that part is printed on its own as i_load.
.meas tran i_we0 avg i(vtim) from=1200n to=1400n
.meas tran i_we1 avg i(vtim) from=1800n to=2000n
.meas tran i_load_we0 avg i(vloadn) from=1200n to=1400n
.meas tran i_load_we1 avg i(vloadn) from=1800n to=2000n
.meas tran i_standby_we0_na param='-i_we0*1e9'
.meas tran i_standby_we1_na param='-i_we1*1e9'
.meas tran i_load_we0_na param='i_load_we0*1e9'
.meas tran i_load_we1_na param='i_load_we1*1e9'
.end
