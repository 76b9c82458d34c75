DAWRA average power with the supply split by block

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include macro_cells.sp
.include stimuli/power_stimulus.sp
.param vdd=1.2

* macro top level with a supply of its own for each group
* This repeats the body of cells/dawra.sp, with VDDL for the control latches, VDDT for the timing
* block, VDDR for the decoder and the row supplies that feed the cells' pull-ups, and VDDP for the
* column periphery. Keep it in step with cells/dawra.sp.
.subckt dawra_split CLK CE WE RST_N A0 A1 A2 A3
+ D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15
+ VDDL VDDT VDDR VDDP VSS

* control latches, open while the clock is low
XLCE CE CLE RST_N CE_Q CE_N VDDL VSS control_latch
XLWE WE CLE RST_N WE_Q WE_N VDDL VSS control_latch
XLA0 A0 CLE RST_N AQ0 AN0 VDDL VSS control_latch
XLA1 A1 CLE RST_N AQ1 AN1 VDDL VSS control_latch
XLA2 A2 CLE RST_N AQ2 AN2 VDDL VSS control_latch
XLA3 A3 CLE RST_N AQ3 AN3 VDDL VSS control_latch

* timing and row selection
XTIM CLK CE_Q WE_Q WE RST_N PCH_N WL_EN SAE ISO WEN DLE CLE VDDT VSS timing
XDEC AQ0 AQ1 AQ2 AQ3 AN0 AN1 AN2 AN3 WL_EN WE_Q WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ VDDC0 VDDC1 VDDC2 VDDC3 VDDC4 VDDC5 VDDC6 VDDC7 VDDC8 VDDC9 VDDC10 VDDC11 VDDC12 VDDC13 VDDC14 VDDC15 VDDR VSS row_decoder

* clock enable of the control latches
XWCLE CLE VSS cparasitic c=20f

* latch outputs to the decoder and the timing block
XWCEQ CE_Q VSS cparasitic c=20f
XWWEQ WE_Q VSS cparasitic c=20f
XWAQ0 AQ0 VSS cparasitic c=20f
XWAQ1 AQ1 VSS cparasitic c=20f
XWAQ2 AQ2 VSS cparasitic c=20f
XWAQ3 AQ3 VSS cparasitic c=20f
XWAN0 AN0 VSS cparasitic c=20f
XWAN1 AN1 VSS cparasitic c=20f
XWAN2 AN2 VSS cparasitic c=20f
XWAN3 AN3 VSS cparasitic c=20f

* columns
XCOL0 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ VDDC0 VDDC1 VDDC2 VDDC3 VDDC4 VDDC5 VDDC6 VDDC7 VDDC8 VDDC9 VDDC10 VDDC11 VDDC12 VDDC13 VDDC14 VDDC15
+ PCH_N DLE WEN SAE ISO D0 Q0 VDDP VSS column
XCOL1 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ VDDC0 VDDC1 VDDC2 VDDC3 VDDC4 VDDC5 VDDC6 VDDC7 VDDC8 VDDC9 VDDC10 VDDC11 VDDC12 VDDC13 VDDC14 VDDC15
+ PCH_N DLE WEN SAE ISO D1 Q1 VDDP VSS column
XCOL2 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ VDDC0 VDDC1 VDDC2 VDDC3 VDDC4 VDDC5 VDDC6 VDDC7 VDDC8 VDDC9 VDDC10 VDDC11 VDDC12 VDDC13 VDDC14 VDDC15
+ PCH_N DLE WEN SAE ISO D2 Q2 VDDP VSS column
XCOL3 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ VDDC0 VDDC1 VDDC2 VDDC3 VDDC4 VDDC5 VDDC6 VDDC7 VDDC8 VDDC9 VDDC10 VDDC11 VDDC12 VDDC13 VDDC14 VDDC15
+ PCH_N DLE WEN SAE ISO D3 Q3 VDDP VSS column
XCOL4 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ VDDC0 VDDC1 VDDC2 VDDC3 VDDC4 VDDC5 VDDC6 VDDC7 VDDC8 VDDC9 VDDC10 VDDC11 VDDC12 VDDC13 VDDC14 VDDC15
+ PCH_N DLE WEN SAE ISO D4 Q4 VDDP VSS column
XCOL5 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ VDDC0 VDDC1 VDDC2 VDDC3 VDDC4 VDDC5 VDDC6 VDDC7 VDDC8 VDDC9 VDDC10 VDDC11 VDDC12 VDDC13 VDDC14 VDDC15
+ PCH_N DLE WEN SAE ISO D5 Q5 VDDP VSS column
XCOL6 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ VDDC0 VDDC1 VDDC2 VDDC3 VDDC4 VDDC5 VDDC6 VDDC7 VDDC8 VDDC9 VDDC10 VDDC11 VDDC12 VDDC13 VDDC14 VDDC15
+ PCH_N DLE WEN SAE ISO D6 Q6 VDDP VSS column
XCOL7 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ VDDC0 VDDC1 VDDC2 VDDC3 VDDC4 VDDC5 VDDC6 VDDC7 VDDC8 VDDC9 VDDC10 VDDC11 VDDC12 VDDC13 VDDC14 VDDC15
+ PCH_N DLE WEN SAE ISO D7 Q7 VDDP VSS column
XCOL8 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ VDDC0 VDDC1 VDDC2 VDDC3 VDDC4 VDDC5 VDDC6 VDDC7 VDDC8 VDDC9 VDDC10 VDDC11 VDDC12 VDDC13 VDDC14 VDDC15
+ PCH_N DLE WEN SAE ISO D8 Q8 VDDP VSS column
XCOL9 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ VDDC0 VDDC1 VDDC2 VDDC3 VDDC4 VDDC5 VDDC6 VDDC7 VDDC8 VDDC9 VDDC10 VDDC11 VDDC12 VDDC13 VDDC14 VDDC15
+ PCH_N DLE WEN SAE ISO D9 Q9 VDDP VSS column
XCOL10 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ VDDC0 VDDC1 VDDC2 VDDC3 VDDC4 VDDC5 VDDC6 VDDC7 VDDC8 VDDC9 VDDC10 VDDC11 VDDC12 VDDC13 VDDC14 VDDC15
+ PCH_N DLE WEN SAE ISO D10 Q10 VDDP VSS column
XCOL11 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ VDDC0 VDDC1 VDDC2 VDDC3 VDDC4 VDDC5 VDDC6 VDDC7 VDDC8 VDDC9 VDDC10 VDDC11 VDDC12 VDDC13 VDDC14 VDDC15
+ PCH_N DLE WEN SAE ISO D11 Q11 VDDP VSS column
XCOL12 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ VDDC0 VDDC1 VDDC2 VDDC3 VDDC4 VDDC5 VDDC6 VDDC7 VDDC8 VDDC9 VDDC10 VDDC11 VDDC12 VDDC13 VDDC14 VDDC15
+ PCH_N DLE WEN SAE ISO D12 Q12 VDDP VSS column
XCOL13 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ VDDC0 VDDC1 VDDC2 VDDC3 VDDC4 VDDC5 VDDC6 VDDC7 VDDC8 VDDC9 VDDC10 VDDC11 VDDC12 VDDC13 VDDC14 VDDC15
+ PCH_N DLE WEN SAE ISO D13 Q13 VDDP VSS column
XCOL14 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ VDDC0 VDDC1 VDDC2 VDDC3 VDDC4 VDDC5 VDDC6 VDDC7 VDDC8 VDDC9 VDDC10 VDDC11 VDDC12 VDDC13 VDDC14 VDDC15
+ PCH_N DLE WEN SAE ISO D14 Q14 VDDP VSS column
XCOL15 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ VDDC0 VDDC1 VDDC2 VDDC3 VDDC4 VDDC5 VDDC6 VDDC7 VDDC8 VDDC9 VDDC10 VDDC11 VDDC12 VDDC13 VDDC14 VDDC15
+ PCH_N DLE WEN SAE ISO D15 Q15 VDDP VSS column

.ends dawra_split

* supplies, the macro's groups and the bench's
VDDL vddl 0 {vdd}
VDDT vddt 0 {vdd}
VDDR vddr 0 {vdd}
VDDP vddp 0 {vdd}
VDDB vddb 0 {vdd}

* drive every input through a kit buffer
XBCLK clk clk_src vddb 0 sg13g2_buf_4
XBRST rst_n rst_src vddb 0 sg13g2_buf_1
XBCE ce ce_src vddb 0 sg13g2_buf_1
XBWE we we_src vddb 0 sg13g2_buf_1
XBA0 a0 a0_src vddb 0 sg13g2_buf_1
XBA1 a1 a1_src vddb 0 sg13g2_buf_1
XBA2 a2 a2_src vddb 0 sg13g2_buf_1
XBA3 a3 a3_src vddb 0 sg13g2_buf_1
XBD0 d0 d0_src vddb 0 sg13g2_buf_1
XBD1 d1 d1_src vddb 0 sg13g2_buf_1
XBD2 d2 d2_src vddb 0 sg13g2_buf_1
XBD3 d3 d3_src vddb 0 sg13g2_buf_1
XBD4 d4 d4_src vddb 0 sg13g2_buf_1
XBD5 d5 d5_src vddb 0 sg13g2_buf_1
XBD6 d6 d6_src vddb 0 sg13g2_buf_1
XBD7 d7 d7_src vddb 0 sg13g2_buf_1
XBD8 d8 d8_src vddb 0 sg13g2_buf_1
XBD9 d9 d9_src vddb 0 sg13g2_buf_1
XBD10 d10 d10_src vddb 0 sg13g2_buf_1
XBD11 d11 d11_src vddb 0 sg13g2_buf_1
XBD12 d12 d12_src vddb 0 sg13g2_buf_1
XBD13 d13 d13_src vddb 0 sg13g2_buf_1
XBD14 d14 d14_src vddb 0 sg13g2_buf_1
XBD15 d15 d15_src vddb 0 sg13g2_buf_1

* macro
XDUT clk ce we rst_n a0 a1 a2 a3
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
+ vddl vddt vddr vddp 0 dawra_split

* load every output with a kit flip-flop input
XLOAD0 lq0 lqn0 0 q0 vddb vddb 0 sg13g2_dfrbp_1
XLOAD1 lq1 lqn1 0 q1 vddb vddb 0 sg13g2_dfrbp_1
XLOAD2 lq2 lqn2 0 q2 vddb vddb 0 sg13g2_dfrbp_1
XLOAD3 lq3 lqn3 0 q3 vddb vddb 0 sg13g2_dfrbp_1
XLOAD4 lq4 lqn4 0 q4 vddb vddb 0 sg13g2_dfrbp_1
XLOAD5 lq5 lqn5 0 q5 vddb vddb 0 sg13g2_dfrbp_1
XLOAD6 lq6 lqn6 0 q6 vddb vddb 0 sg13g2_dfrbp_1
XLOAD7 lq7 lqn7 0 q7 vddb vddb 0 sg13g2_dfrbp_1
XLOAD8 lq8 lqn8 0 q8 vddb vddb 0 sg13g2_dfrbp_1
XLOAD9 lq9 lqn9 0 q9 vddb vddb 0 sg13g2_dfrbp_1
XLOAD10 lq10 lqn10 0 q10 vddb vddb 0 sg13g2_dfrbp_1
XLOAD11 lq11 lqn11 0 q11 vddb vddb 0 sg13g2_dfrbp_1
XLOAD12 lq12 lqn12 0 q12 vddb vddb 0 sg13g2_dfrbp_1
XLOAD13 lq13 lqn13 0 q13 vddb vddb 0 sg13g2_dfrbp_1
XLOAD14 lq14 lqn14 0 q14 vddb vddb 0 sg13g2_dfrbp_1
XLOAD15 lq15 lqn15 0 q15 vddb vddb 0 sg13g2_dfrbp_1

* average each supply over four write and read pairs after the first pair
.tran 0.5n {tstop}
.save i(vddl) i(vddt) i(vddr) i(vddp)
.meas tran p_latches_uw avg par('-i(vddl)*vdd*1e6') from=6.1000e-08 to=2.2100e-07
.meas tran p_timing_uw avg par('-i(vddt)*vdd*1e6') from=6.1000e-08 to=2.2100e-07
.meas tran p_decoder_rows_uw avg par('-i(vddr)*vdd*1e6') from=6.1000e-08 to=2.2100e-07
.meas tran p_columns_uw avg par('-i(vddp)*vdd*1e6') from=6.1000e-08 to=2.2100e-07
.meas tran p_total_uw param='p_latches_uw+p_timing_uw+p_decoder_rows_uw+p_columns_uw'
.end
