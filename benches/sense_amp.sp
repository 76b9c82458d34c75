* Sense amplifier read and hold testbench

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include ../cells/sense_amp.sp

.param vdd=1.2
.param wordline_delay=1.9n
.option method=gear reltol=1e-4

* supplies
Vdd vdd 0 {vdd}
Vsa vdd_sa 0 {vdd}

* clock and precharge, bitlines precharged while the clock is low
Vclk clk_src 0 PULSE(0 {vdd} 5n 100p 100p 9.9n 20n)
Xclkbuf clk clk_src vdd 0 sg13g2_buf_1
XPRE1 bl clk vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
XPRE2 blb clk vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
XEQ bl clk blb vdd sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u

* bitline wire load
XCBL bl 0 cparasitic c=60f
XCBLB blb 0 cparasitic c=60f

* read cells, access and pull-down devices sized as the bitcell
Vwl0 wl0_src 0 PWL(0 0 {5n+wordline_delay} 0 {5.1n+wordline_delay} {vdd} 14.7n {vdd} 14.8n 0)
Vwl1 wl1_src 0 PWL(0 0 {25n+wordline_delay} 0 {25.1n+wordline_delay} {vdd} 34.7n {vdd} 34.8n 0)
Xwl0buf wl0 wl0_src vdd 0 sg13g2_buf_1
Xwl1buf wl1 wl1_src vdd 0 sg13g2_buf_1
XPG0 bl wl0 cell0 0 sg13_lv_nmos w=0.2u l=0.13u as=0.06p ad=0.06p ps=1.0u pd=1.0u
XPD0 cell0 vdd 0 0 sg13_lv_nmos w=0.2u l=0.13u as=0.06p ad=0.06p ps=1.0u pd=1.0u
XPG1 blb wl1 cell1 0 sg13_lv_nmos w=0.2u l=0.13u as=0.06p ad=0.06p ps=1.0u pd=1.0u
XPD1 cell1 vdd 0 0 sg13_lv_nmos w=0.2u l=0.13u as=0.06p ad=0.06p ps=1.0u pd=1.0u

* write driver on BL only, with SAE low and the bitlines isolated
Vwe we_src 0 PWL(0 0 45.5n 0 45.6n {vdd} 54.5n {vdd} 54.6n 0)
Xwebuf we we_src vdd 0 sg13g2_buf_1
Viso iso_src 0 PWL(0 0 7.15n 0 7.25n {vdd} 14.95n {vdd} 15.05n 0 27.15n 0 27.25n {vdd} 34.95n {vdd} 35.05n 0 45.05n 0 45.15n {vdd} 54.95n {vdd} 55.05n 0)
Xisobuf iso iso_src vdd 0 sg13g2_buf_1
XWD bl we 0 0 sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u

* sense enable on read cycles only
Vsae sae_src 0 PWL(0 0 7.15n 0 7.25n {vdd} 14.95n {vdd} 15.05n 0 27.15n 0 27.25n {vdd} 34.95n {vdd} 35.05n 0)
Xsaebuf sae sae_src vdd 0 sg13g2_buf_1

* block and flip-flop load, zero-volt sources to sum the standby current
Vbl_sense bl bl_sa 0
Vblb_sense blb blb_sa 0
Xsa bl_sa blb_sa sae iso q vdd_sa 0 sense_amp
Xload ff_q ff_qn 0 q vdd vdd 0 sg13g2_dfrbp_1

* start with Q high so that the first read flips it
.ic v(xsa.oq)={vdd} v(xsa.oqg)=0 v(xsa.oqb)=0 v(xsa.oqbg)={vdd}

.save v(q) v(sae) v(bl) v(blb) v(xsa.oqg) v(xsa.oqbg) i(vsa) i(vbl_sense) i(vblb_sense)
.tran 10p 86n

* sense delay, read 0 then read 1
.meas tran t_sense0_ns trig v(sae) val={vdd/2} rise=1 targ v(q) val={vdd/2} fall=1 td=7n
.meas tran t_sense1_ns trig v(sae) val={vdd/2} rise=2 targ v(q) val={vdd/2} rise=1 td=27n
.meas tran t_sense_ns param='max(t_sense0_ns,t_sense1_ns)*1e9'

* bitline split at SAE
.meas tran split0_mv find par('(v(blb)-v(bl))*1000') when v(sae)={vdd/2} rise=1
.meas tran split1_mv find par('(v(bl)-v(blb))*1000') when v(sae)={vdd/2} rise=2
.meas tran split_mv param='min(split0_mv,split1_mv)'

* output latch gates settled before SAE falls
.meas tran t_gate0_ns trig v(sae) val={vdd/2} rise=1 targ v(xsa.oqbg) val={0.1*vdd} fall=1 td=7n
.meas tran t_gate1_ns trig v(sae) val={vdd/2} rise=2 targ v(xsa.oqbg) val={0.9*vdd} rise=1 td=27n
.meas tran t_gate_ns param='max(t_gate0_ns,t_gate1_ns)*1e9'

* hold windows: before each SAE, then the write and idle cycles
.meas tran q_min_read0 min v(q) from=1n to=7.1n
.meas tran q_max_read1 max v(q) from=15.5n to=27.1n
.meas tran q_min_write min v(q) from=36n to=65n
.meas tran q_min_idle min v(q) from=65n to=86n
.meas tran q_hold_errors param='(q_min_read0<vdd/2)+(q_max_read1>vdd/2)+(q_min_write<vdd/2)+(q_min_idle<vdd/2)'

* standby current of the block, idle cycle after the precharge edge
.meas tran sa_supply_avg avg i(vsa) from=78n to=85n
.meas tran sa_bl_avg avg i(vbl_sense) from=78n to=85n
.meas tran sa_blb_avg avg i(vblb_sense) from=78n to=85n
.meas tran sa_leak_na param='(sa_bl_avg+sa_blb_avg-sa_supply_avg)*1e9'
.end
