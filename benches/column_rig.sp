* DAWRA column with its control on the bench

* supplies
VDD vdd 0 {vdd}
VDDB vddb 0 {vdd}

* inputs through kit buffers
XBCLK clk clk_src vddb 0 sg13g2_buf_4
XBRST rst_n rst_src vddb 0 sg13g2_buf_1
XBCE ce ce_src vddb 0 sg13g2_buf_1
XBWE we we_src vddb 0 sg13g2_buf_1
XBA0 a0 a0_src vddb 0 sg13g2_buf_1
XBA1 a1 a1_src vddb 0 sg13g2_buf_1
XBA2 a2 a2_src vddb 0 sg13g2_buf_1
XBA3 a3 a3_src vddb 0 sg13g2_buf_1
XBD0 d0 d0_src vddb 0 sg13g2_buf_1

* one column of the macro with its control
XLCE ce cle rst_n ce_q ce_n vdd 0 control_latch
XLWE we cle rst_n we_q we_n vdd 0 control_latch
XLA0 a0 cle rst_n aq0 an0 vdd 0 control_latch
XLA1 a1 cle rst_n aq1 an1 vdd 0 control_latch
XLA2 a2 cle rst_n aq2 an2 vdd 0 control_latch
XLA3 a3 cle rst_n aq3 an3 vdd 0 control_latch
XTIM clk ce_q we_q we rst_n pch_n wl_en sae iso wen dle cle vdd 0 timing
XDEC aq0 aq1 aq2 aq3 an0 an1 an2 an3 wl_en we_q wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ vddc0 vddc1 vddc2 vddc3 vddc4 vddc5 vddc6 vddc7 vddc8 vddc9 vddc10 vddc11 vddc12 vddc13 vddc14 vddc15 vdd 0 row_decoder
XCOL wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ vddc0 vddc1 vddc2 vddc3 vddc4 vddc5 vddc6 vddc7 vddc8 vddc9 vddc10 vddc11 vddc12 vddc13 vddc14 vddc15
+ pch_n dle wen sae iso d0 q0 vdd 0 column
XLOAD lq lqn 0 q0 vddb vddb 0 sg13g2_dfrbp_1
