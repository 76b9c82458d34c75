* DAWRA input latches and their enables on the bench

* supplies, the macro's own and the bench's
VDD vdd 0 {vdd}
VDDB vddb 0 {vdd}

* drive the inputs through kit buffers
XBCLK clk clk_src vddb 0 sg13g2_buf_4
XBRST rst_n rst_src vddb 0 sg13g2_buf_1
XBCE ce ce_src vddb 0 sg13g2_buf_1
XBWE we we_src vddb 0 sg13g2_buf_1
XBA0 a0 a0_src vddb 0 sg13g2_buf_1
XBA1 a1 a1_src vddb 0 sg13g2_buf_1
XBD0 d0 d0_src vddb 0 sg13g2_buf_1
XBD1 d1 d1_src vddb 0 sg13g2_buf_1

* control latches, timing block and decoder, wired as in the macro
XLCE ce cle rst_n ce_q ce_n vdd 0 control_latch
XLWE we cle rst_n we_q we_n vdd 0 control_latch
XLA0 a0 cle rst_n aq0 an0 vdd 0 control_latch
XLA1 a1 cle rst_n aq1 an1 vdd 0 control_latch
XLA2 0 cle rst_n aq2 an2 vdd 0 control_latch
XLA3 0 cle rst_n aq3 an3 vdd 0 control_latch
XTIM clk ce_q we_q we rst_n pch_n wl_en sae iso wen dle cle vdd 0 timing
XDEC aq0 aq1 aq2 aq3 an0 an1 an2 an3 wl_en we_q wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ vddc0 vddc1 vddc2 vddc3 vddc4 vddc5 vddc6 vddc7 vddc8 vddc9 vddc10 vddc11 vddc12 vddc13 vddc14 vddc15 vdd 0 row_decoder
XWCLE cle 0 cparasitic c=20f
XWCEQ ce_q 0 cparasitic c=20f
XWWEQ we_q 0 cparasitic c=20f
XWAQ0 aq0 0 cparasitic c=20f
XWAQ1 aq1 0 cparasitic c=20f
XWAQ2 aq2 0 cparasitic c=20f
XWAQ3 aq3 0 cparasitic c=20f
XWAN0 an0 0 cparasitic c=20f
XWAN1 an1 0 cparasitic c=20f
XWAN2 an2 0 cparasitic c=20f
XWAN3 an3 0 cparasitic c=20f

* data latches and precharge of the 16 columns, on DLE, WEN and PCH_N
* The bitlines carry a wire load only, because no cell is read or written here.
XWD0 d0 dle wen bl0 blb0 vdd 0 write_driver
XWD1 d1 dle wen bl1 blb1 vdd 0 write_driver
XWD2 0 dle wen bl2 blb2 vdd 0 write_driver
XWD3 0 dle wen bl3 blb3 vdd 0 write_driver
XWD4 0 dle wen bl4 blb4 vdd 0 write_driver
XWD5 0 dle wen bl5 blb5 vdd 0 write_driver
XWD6 0 dle wen bl6 blb6 vdd 0 write_driver
XWD7 0 dle wen bl7 blb7 vdd 0 write_driver
XWD8 0 dle wen bl8 blb8 vdd 0 write_driver
XWD9 0 dle wen bl9 blb9 vdd 0 write_driver
XWD10 0 dle wen bl10 blb10 vdd 0 write_driver
XWD11 0 dle wen bl11 blb11 vdd 0 write_driver
XWD12 0 dle wen bl12 blb12 vdd 0 write_driver
XWD13 0 dle wen bl13 blb13 vdd 0 write_driver
XWD14 0 dle wen bl14 blb14 vdd 0 write_driver
XWD15 0 dle wen bl15 blb15 vdd 0 write_driver
XPCH0 bl0 blb0 pch_n vdd precharge
XPCH1 bl1 blb1 pch_n vdd precharge
XPCH2 bl2 blb2 pch_n vdd precharge
XPCH3 bl3 blb3 pch_n vdd precharge
XPCH4 bl4 blb4 pch_n vdd precharge
XPCH5 bl5 blb5 pch_n vdd precharge
XPCH6 bl6 blb6 pch_n vdd precharge
XPCH7 bl7 blb7 pch_n vdd precharge
XPCH8 bl8 blb8 pch_n vdd precharge
XPCH9 bl9 blb9 pch_n vdd precharge
XPCH10 bl10 blb10 pch_n vdd precharge
XPCH11 bl11 blb11 pch_n vdd precharge
XPCH12 bl12 blb12 pch_n vdd precharge
XPCH13 bl13 blb13 pch_n vdd precharge
XPCH14 bl14 blb14 pch_n vdd precharge
XPCH15 bl15 blb15 pch_n vdd precharge
XWBL0 bl0 0 cparasitic c=100f
XWBLB0 blb0 0 cparasitic c=100f
XWBL1 bl1 0 cparasitic c=100f
XWBLB1 blb1 0 cparasitic c=100f
XWBL2 bl2 0 cparasitic c=100f
XWBLB2 blb2 0 cparasitic c=100f
XWBL3 bl3 0 cparasitic c=100f
XWBLB3 blb3 0 cparasitic c=100f
XWBL4 bl4 0 cparasitic c=100f
XWBLB4 blb4 0 cparasitic c=100f
XWBL5 bl5 0 cparasitic c=100f
XWBLB5 blb5 0 cparasitic c=100f
XWBL6 bl6 0 cparasitic c=100f
XWBLB6 blb6 0 cparasitic c=100f
XWBL7 bl7 0 cparasitic c=100f
XWBLB7 blb7 0 cparasitic c=100f
XWBL8 bl8 0 cparasitic c=100f
XWBLB8 blb8 0 cparasitic c=100f
XWBL9 bl9 0 cparasitic c=100f
XWBLB9 blb9 0 cparasitic c=100f
XWBL10 bl10 0 cparasitic c=100f
XWBLB10 blb10 0 cparasitic c=100f
XWBL11 bl11 0 cparasitic c=100f
XWBLB11 blb11 0 cparasitic c=100f
XWBL12 bl12 0 cparasitic c=100f
XWBLB12 blb12 0 cparasitic c=100f
XWBL13 bl13 0 cparasitic c=100f
XWBLB13 blb13 0 cparasitic c=100f
XWBL14 bl14 0 cparasitic c=100f
XWBLB14 blb14 0 cparasitic c=100f
XWBL15 bl15 0 cparasitic c=100f
XWBLB15 blb15 0 cparasitic c=100f
