* Control latch standby leakage

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include ../cells/control_latch.sp

.param vdd=1.2
.option method=gear reltol=1e-4

* supplies, the latch on its own source
Vdd vdd 0 {vdd}
Vlatch vlatch 0 {vdd}

* six states of 2 us, open with D high, closed holding 1 with D high then low,
* open with D low, closed holding 0 with D low then high
Vcle cle_src 0 PWL(0 {vdd} 2u {vdd} 2.0001u 0 6u 0 6.0001u {vdd} 8u {vdd} 8.0001u 0)
Vd d_src 0 PWL(0 {vdd} 4u {vdd} 4.0001u 0 10u 0 10.0001u {vdd})
XBC cle cle_src vdd 0 sg13g2_buf_1
XBD d d_src vdd 0 sg13g2_buf_1
XBR rst_n vdd vdd 0 sg13g2_buf_1

* device under test and its loads
XDUT d cle rst_n q qn vlatch 0 control_latch
XWQ q 0 cparasitic c=40f
XWQN qn 0 cparasitic c=40f
XGQ q_load q vdd 0 sg13g2_inv_2
XGQN qn_load qn vdd 0 sg13g2_inv_2

* start holding 0, the first state writes 1
.ic v(xdut.lq)=0 v(xdut.lqb)={vdd} v(xdut.lqg)={vdd} v(xdut.lqbg)=0

* The floating nodes inside the off stacks charge from leakage alone, over about 1 us
* at ff and 125 C, so each state is averaged over its last 0.5 us only.
.save i(vlatch) v(q) v(qn)
.tran 1n 12u
.meas tran i_open_d1_na avg par('-1e9*i(vlatch)') from=1.5u to=2u
.meas tran i_hold1_d1_na avg par('-1e9*i(vlatch)') from=3.5u to=4u
.meas tran i_hold1_d0_na avg par('-1e9*i(vlatch)') from=5.5u to=6u
.meas tran i_open_d0_na avg par('-1e9*i(vlatch)') from=7.5u to=8u
.meas tran i_hold0_d0_na avg par('-1e9*i(vlatch)') from=9.5u to=10u
.meas tran i_hold0_d1_na avg par('-1e9*i(vlatch)') from=11.5u to=12u

* stored state at the end of each closed phase
.meas tran q_hold1_v find v(q) at=6u
.meas tran qn_hold1_v find v(qn) at=6u
.meas tran q_hold0_v find v(q) at=12u
.meas tran qn_hold0_v find v(qn) at=12u
.end
