* DAWRA row decoder

.subckt row_decoder A0 A1 A2 A3 AN0 AN1 AN2 AN3 WL_EN WE
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ VDDC0 VDDC1 VDDC2 VDDC3 VDDC4 VDDC5 VDDC6 VDDC7 VDDC8 VDDC9 VDDC10 VDDC11 VDDC12 VDDC13 VDDC14 VDDC15
+ VDD VSS

* enable complement
XENP ENB WL_EN VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u $ turns the switch off after the access, not timing critical
XENN1 ENB WL_EN ENM VSS sg13_lv_nmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u $ opens the switch as the gated line starts to rise; stacked against leakage
XENN2 ENM WL_EN VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u $ as XENN1
XWENB ENB VSS cparasitic c=5f

* driver supply switch
* Every driver whose output is low in standby takes its pMOS source from VWL. The switch
* is off while WL_EN is low, so those drivers leak through it in series and VWL floats a
* little below VDD.
XSW VWL ENB VDD VDD sg13_lv_pmos w=4.5u l=0.2u as=1.35p ad=1.35p ps=9.6u pd=9.6u $ one gated line and one wordline at a time; l=0.2u leaks 4.2 nA/um against 15 at 0.13u
XWVWL VWL VSS cparasitic c=40f

* row gate footer
* Share one footer among the 16 row gates. The rows on the high A1:A0 line have their
* lower device on in standby, and the footer stands in series with all of them.
XFT VG WL_EN VSS VSS sg13_lv_nmos w=1.5u l=0.13u as=0.45p ad=0.45p ps=3.6u pd=3.6u $ discharges one row gate output at a time
XWVG VG VSS cparasitic c=40f

* write enable complement
XWEP WEB WE VDD VDD sg13_lv_pmos w=0.5u l=0.5u as=0.15p ad=0.15p ps=1.6u pd=1.6u $ settles before WL_EN rises; long gate against leakage while WE is high
XWEN WEB WE VSS VSS sg13_lv_nmos w=0.2u l=0.13u as=0.06p ad=0.06p ps=1.0u pd=1.0u $ 0.2 um leaks least while WE is low
XWWEB WEB VSS cparasitic c=40f

* predecode A1:A0, static
XPX0 X0 AN1 AN0 VDD VSS row_decoder_predecode
XPX1 X1 AN1 A0 VDD VSS row_decoder_predecode
XPX2 X2 A1 AN0 VDD VSS row_decoder_predecode
XPX3 X3 A1 A0 VDD VSS row_decoder_predecode

* predecode A3:A2, gated by WL_EN
XPY0 Y0 WL_EN AN3 AN2 VWL VDD VSS row_decoder_predecode_gated
XPY1 Y1 WL_EN AN3 A2 VWL VDD VSS row_decoder_predecode_gated
XPY2 Y2 WL_EN A3 AN2 VWL VDD VSS row_decoder_predecode_gated
XPY3 Y3 WL_EN A3 A2 VWL VDD VSS row_decoder_predecode_gated
XWWL_EN WL_EN VSS cparasitic c=40f

* rows
XROW0 X0 Y0 WL_EN WEB WL0 VDDC0 VWL VG VDD VSS row_decoder_row
XROW1 X1 Y0 WL_EN WEB WL1 VDDC1 VWL VG VDD VSS row_decoder_row
XROW2 X2 Y0 WL_EN WEB WL2 VDDC2 VWL VG VDD VSS row_decoder_row
XROW3 X3 Y0 WL_EN WEB WL3 VDDC3 VWL VG VDD VSS row_decoder_row
XROW4 X0 Y1 WL_EN WEB WL4 VDDC4 VWL VG VDD VSS row_decoder_row
XROW5 X1 Y1 WL_EN WEB WL5 VDDC5 VWL VG VDD VSS row_decoder_row
XROW6 X2 Y1 WL_EN WEB WL6 VDDC6 VWL VG VDD VSS row_decoder_row
XROW7 X3 Y1 WL_EN WEB WL7 VDDC7 VWL VG VDD VSS row_decoder_row
XROW8 X0 Y2 WL_EN WEB WL8 VDDC8 VWL VG VDD VSS row_decoder_row
XROW9 X1 Y2 WL_EN WEB WL9 VDDC9 VWL VG VDD VSS row_decoder_row
XROW10 X2 Y2 WL_EN WEB WL10 VDDC10 VWL VG VDD VSS row_decoder_row
XROW11 X3 Y2 WL_EN WEB WL11 VDDC11 VWL VG VDD VSS row_decoder_row
XROW12 X0 Y3 WL_EN WEB WL12 VDDC12 VWL VG VDD VSS row_decoder_row
XROW13 X1 Y3 WL_EN WEB WL13 VDDC13 VWL VG VDD VSS row_decoder_row
XROW14 X2 Y3 WL_EN WEB WL14 VDDC14 VWL VG VDD VSS row_decoder_row
XROW15 X3 Y3 WL_EN WEB WL15 VDDC15 VWL VG VDD VSS row_decoder_row

.ends row_decoder

* one A1:A0 line
* The line spans all 16 rows and changes only with the address, so it needs no enable. It
* must settle before the A3:A2 line rises, and it takes 1.0 ns from the address at ss
* -40 C and 1.2 ns at 125 C.
.subckt row_decoder_predecode P A B VDD VSS

* decode the address
XNA SB A SN VSS sg13_lv_nmos w=0.2u l=0.13u as=0.06p ad=0.06p ps=1.0u pd=1.0u $ drives one line driver; 0.2 um leaks least
XNB SN B VSS VSS sg13_lv_nmos w=0.2u l=0.13u as=0.06p ad=0.06p ps=1.0u pd=1.0u $ as XNA
XPA SB A VDD VDD sg13_lv_pmos w=0.3u l=0.3u as=0.09p ad=0.09p ps=1.2u pd=1.2u $ raises SB to drop the old line; long gate against leakage
XPB SB B VDD VDD sg13_lv_pmos w=0.3u l=0.3u as=0.09p ad=0.09p ps=1.2u pd=1.2u $ as XPA

* drive the line
XLP P SB VDD VDD sg13_lv_pmos w=1.6u l=0.3u as=0.48p ad=0.48p ps=3.8u pd=3.8u $ 50 fF of line and gates; long gate, since it is off on three of the four lines in standby
XLN P SB VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u $ releases the old line before the gated line rises
XWP P VSS cparasitic c=40f

.ends row_decoder_predecode

* one A3:A2 line, high only while WL_EN is high
* The predecoders sit in the middle of the column, so a group of four rows is at most
* eight rows away and the line carries half the wire of an A1:A0 line.
.subckt row_decoder_predecode_gated P EN A B VWL VDD VSS

* gate the address with WL_EN
XN1 PB EN N1 VSS sg13_lv_nmos w=0.6u l=0.13u as=0.18p ad=0.18p ps=1.8u pd=1.8u $ last to arrive, so next to the output; the only off device of the selected line in standby
XN2 N1 A N2 VSS sg13_lv_nmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u $ settled before WL_EN, so it is wide at the cost of 4.6 um on each address input
XN3 N2 B VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u $ as XN2
XP1 PB EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u $ the row gates end the wordline themselves, so this edge is slow
XP2 PB A VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u $ as XP1
XP3 PB B VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u $ as XP1

* drive the line to four rows
XDP P PB VWL VDD sg13_lv_pmos w=2.5u l=0.13u as=0.75p ad=0.75p ps=5.6u pd=5.6u $ four row gates and 20 fF of line, on the wordline's critical path
XDN P PB VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u $ as XP1
XWP P VSS cparasitic c=20f

.ends row_decoder_predecode_gated

* one row
.subckt row_decoder_row X Y EN WEB WL VDDC VWL VG VDD VSS

* row gate
XGPE WLB EN VDD VDD sg13_lv_pmos w=1.2u l=0.13u as=0.36p ad=0.36p ps=3.0u pd=3.0u $ ends the wordline straight from WL_EN; the footer is off by then, so nothing fights it
XGPX WLB X VDD VDD sg13_lv_pmos w=0.25u l=0.13u as=0.075p ad=0.075p ps=1.1u pd=1.1u $ holds an unselected row in an access
XGPY WLB Y VDD VDD sg13_lv_pmos w=0.25u l=0.13u as=0.075p ad=0.075p ps=1.1u pd=1.1u $ as XGPX
XGNY WLB Y GM VSS sg13_lv_nmos w=1.5u l=0.13u as=0.45p ad=0.45p ps=3.6u pd=3.6u $ last to arrive, so next to the output
XGNX GM X VG VSS sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u $ on before the access, less width than XGNY keeps the A1:A0 line light

* wordline driver
XDP WL WLB VWL VDD sg13_lv_pmos w=2.8u l=0.13u as=0.84p ad=0.84p ps=6.2u pd=6.2u $ 32 access gates and 16 drawn cells, about 45 fF
XDN WL WLB VSS VSS sg13_lv_nmos w=1.1u l=0.13u as=0.33p ad=0.33p ps=2.8u pd=2.8u $ with the earlier close tap, the wordline is down about 0.2 ns ahead of SAE at ss 125 C

* strong header gate
* H follows the wordline only on writes. H and the wordline both sit at 0 V in standby,
* so no device here has a voltage across its channel.
XHP H WEB WL VDD sg13_lv_pmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u $ passes the wordline to the header gate
XHN1 H WEB VSS VSS sg13_lv_nmos w=0.2u l=0.13u as=0.06p ad=0.06p ps=1.0u pd=1.0u $ holds the header on through reads
XHN2 H WLB VSS VSS sg13_lv_nmos w=0.2u l=0.13u as=0.06p ad=0.06p ps=1.0u pd=1.0u $ turns the header back on as the wordline falls

* row supply headers
XHS VDDC H VDD VDD sg13_lv_pmos w=1.5u l=0.13u as=0.45p ad=0.45p ps=3.6u pd=3.6u $ with XHW, row within 51 mV of VDD against a struck cell's 40 uA at ss 125 C
XHW VDDC VSS VDD VDD sg13_lv_pmos w=1.2u l=0.13u as=0.36p ad=0.36p ps=3.0u pd=3.0u $ always on; limits the pull-ups' fight on a write, and 1.2 um rather than 0.8 um lets the row of drawn cells recover in time for the 8 ns write at ss -40 C

.ends row_decoder_row
