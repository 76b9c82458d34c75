* DAWRA macro on its bench

* supplies, the macro's own and the bench's
VDD vdd 0 {vdd}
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
+ vdd 0 dawra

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
