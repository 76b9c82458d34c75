* DAWRA timing block

.subckt timing CLK CE WE RST_N PCH_N WL_EN SAE WEN DLE VDD VSS

* buffer the clock
XCK1 CLKN CLK VDD VSS timing_inv wp=1u wn=0.5u
XCK2 CLKB CLKN VDD VSS timing_inv wp=2u wn=1u

* delay chain of slow stages, about 0.3 ns each
XD1 D1 CLKB VDD VSS timing_slow
XD2 CLKD1 D1 VDD VSS timing_slow
XD3 D3 CLKD1 VDD VSS timing_slow
XD4 CLKD2 D3 VDD VSS timing_slow
XD5 D5 CLKD2 VDD VSS timing_slow
XD6 CLKD3 D5 VDD VSS timing_slow
XD7 D7 CLKD3 VDD VSS timing_slow
XD8 CLKD4 D7 VDD VSS timing_slow

* registered enables, both polarities
XWEI WEI WE VDD VSS timing_inv wp=0.6u wn=0.3u
XRST RST RST_N VDD VSS timing_inv wp=0.6u wn=0.3u

* hold precharge and the data latches until the wordline has closed
XPH HOLDN CLKB CLKD2 VDD VSS timing_nor2 wp=1u wn=0.3u
XCEI CEI CE VDD VSS timing_inv wp=0.6u wn=0.3u
XPCH PCHI HOLDN CEI VDD VSS timing_nor2 wp=1u wn=0.3u
XPCHB1 PCHB PCHI VDD VSS timing_inv wp=1u wn=0.5u
XPCHB2 PCH_N PCHB VDD VSS timing_inv wp=4u wn=2u $ drives 48 precharge gates and 200 um of line
XDLE1 DLEB HOLDN VDD VSS timing_inv wp=0.6u wn=0.3u
XDLE2 DLE DLEB VDD VSS timing_inv wp=2u wn=1u $ drives 32 pass gates and 200 um of line

* open the wordline after the address settles, close it after sensing on reads
XRDS RDSTOP WEI CLKD4 VDD VSS timing_nand2 wp=0.6u wn=0.6u
XWLA WLAN CLKB CLKD1 CE RDSTOP VDD VSS timing_nand4 wp=0.6u wn=1.2u

* force the wordline low at the last stage while reset is asserted
XWLE WL_EN WLAN RST VDD VSS timing_nor2 wp=4u wn=1u $ drives the gated predecoder

* fire the sense amplifiers on reads only
XSA SAEN CLKB CLKD3 CE WEI VDD VSS timing_nand4 wp=0.6u wn=1.2u
XSAB SAE SAEN VDD VSS timing_inv wp=4u wn=2u $ drives 16 sense amplifiers and 200 um of line

* enable the write drivers once the write enable has settled
XWR WRN CLKB CLKD1 CE WE VDD VSS timing_nand4 wp=0.6u wn=1.2u
XWRB WEN WRN VDD VSS timing_inv wp=4u wn=2u $ drives 64 driver gates and 200 um of line

.ends timing

.subckt timing_inv Y A VDD VSS wp=0.6u wn=0.3u
XP Y A VDD VDD sg13_lv_pmos w={wp} l=0.13u as={wp*0.3u} ad={wp*0.3u} ps={2*(wp+0.3u)} pd={2*(wp+0.3u)}
XN Y A VSS VSS sg13_lv_nmos w={wn} l=0.13u as={wn*0.3u} ad={wn*0.3u} ps={2*(wn+0.3u)} pd={2*(wn+0.3u)}
.ends timing_inv

.subckt timing_slow Y A VDD VSS
XP Y A VDD VDD sg13_lv_pmos w=0.3u l=0.5u as=0.09p ad=0.09p ps=1.2u pd=1.2u $ long channel for delay with little area and current
XN Y A VSS VSS sg13_lv_nmos w=0.15u l=0.5u as=0.045p ad=0.045p ps=0.9u pd=0.9u
.ends timing_slow

.subckt timing_nor2 Y A B VDD VSS wp=1u wn=0.3u
XPA M A VDD VDD sg13_lv_pmos w={wp} l=0.13u as={wp*0.3u} ad={wp*0.3u} ps={2*(wp+0.3u)} pd={2*(wp+0.3u)}
XPB Y B M VDD sg13_lv_pmos w={wp} l=0.13u as={wp*0.3u} ad={wp*0.3u} ps={2*(wp+0.3u)} pd={2*(wp+0.3u)}
XNA Y A VSS VSS sg13_lv_nmos w={wn} l=0.13u as={wn*0.3u} ad={wn*0.3u} ps={2*(wn+0.3u)} pd={2*(wn+0.3u)}
XNB Y B VSS VSS sg13_lv_nmos w={wn} l=0.13u as={wn*0.3u} ad={wn*0.3u} ps={2*(wn+0.3u)} pd={2*(wn+0.3u)}
.ends timing_nor2

.subckt timing_nand2 Y A B VDD VSS wp=0.6u wn=0.6u
XPA Y A VDD VDD sg13_lv_pmos w={wp} l=0.13u as={wp*0.3u} ad={wp*0.3u} ps={2*(wp+0.3u)} pd={2*(wp+0.3u)}
XPB Y B VDD VDD sg13_lv_pmos w={wp} l=0.13u as={wp*0.3u} ad={wp*0.3u} ps={2*(wp+0.3u)} pd={2*(wp+0.3u)}
XNA Y A M VSS sg13_lv_nmos w={wn} l=0.13u as={wn*0.3u} ad={wn*0.3u} ps={2*(wn+0.3u)} pd={2*(wn+0.3u)}
XNB M B VSS VSS sg13_lv_nmos w={wn} l=0.13u as={wn*0.3u} ad={wn*0.3u} ps={2*(wn+0.3u)} pd={2*(wn+0.3u)}
.ends timing_nand2

.subckt timing_nand4 Y A B C D VDD VSS wp=0.6u wn=1.2u
XPA Y A VDD VDD sg13_lv_pmos w={wp} l=0.13u as={wp*0.3u} ad={wp*0.3u} ps={2*(wp+0.3u)} pd={2*(wp+0.3u)}
XPB Y B VDD VDD sg13_lv_pmos w={wp} l=0.13u as={wp*0.3u} ad={wp*0.3u} ps={2*(wp+0.3u)} pd={2*(wp+0.3u)}
XPC Y C VDD VDD sg13_lv_pmos w={wp} l=0.13u as={wp*0.3u} ad={wp*0.3u} ps={2*(wp+0.3u)} pd={2*(wp+0.3u)}
XPD Y D VDD VDD sg13_lv_pmos w={wp} l=0.13u as={wp*0.3u} ad={wp*0.3u} ps={2*(wp+0.3u)} pd={2*(wp+0.3u)}
XNA Y A M1 VSS sg13_lv_nmos w={wn} l=0.13u as={wn*0.3u} ad={wn*0.3u} ps={2*(wn+0.3u)} pd={2*(wn+0.3u)}
XNB M1 B M2 VSS sg13_lv_nmos w={wn} l=0.13u as={wn*0.3u} ad={wn*0.3u} ps={2*(wn+0.3u)} pd={2*(wn+0.3u)}
XNC M2 C M3 VSS sg13_lv_nmos w={wn} l=0.13u as={wn*0.3u} ad={wn*0.3u} ps={2*(wn+0.3u)} pd={2*(wn+0.3u)}
XND M3 D VSS VSS sg13_lv_nmos w={wn} l=0.13u as={wn*0.3u} ad={wn*0.3u} ps={2*(wn+0.3u)} pd={2*(wn+0.3u)}
.ends timing_nand4
