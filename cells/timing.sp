* DAWRA timing block

.subckt timing CLK CE WE WE_IN RST_N PCH_N WL_EN SAE ISO WEN DLE CLE VDD VSS

* delay chain
XD1 CLKD1 CLK VDD VSS timing_delay
XD2 CLKD2 CLKD1 VDD VSS timing_delay
XD3 CLKD3 CLKD2 VDD VSS timing_delay
XD4 CLKD4 CLKD3 VDD VSS timing_delay

* buffer the hold and sense taps
* A stage is about 0.2 ns at ss and -40 C. The sense tap sits on CLKD3, which leaves about 0.5 ns
* of bitline discharge after the wordline rises at ss. XTH stays on CLKD4.
XTH CLKH CLKD4 VDD VSS timing_tap
XTS CLKS CLKD3 VDD VSS timing_tap

* tap the read wordline's end one stage ahead of the sense tap
* The wordline falls through the WL_EN driver and two decoder stages, about as long as one chain
* stage and the SAE driver take, so the wordline is down as SAE fires.
XTW CLKW CLKD2 VDD VSS timing_tap

* decode the enables
XCEN CEN CE VDD VSS timing_inv_stack wp=0.3u lp=0.5u wn=0.2u $ static during an access, sized for leakage only
XRDEN RDEN CEN WE VDD VSS timing_nor2 wpa=0.3u wpb=0.3u lp=0.5u wna=0.2u wnb=0.2u $ as XCEN
* Gate DLE with the WE pin, not the latched WE. The latched WE reaches this block about 5 ns after
* the latches open at ss and -40 C, which left the data latches too little time before the edge.
XWEI WEI WE_IN VDD VSS timing_inv_stack wp=0.5u lp=0.3u wn=0.3u $ closes DLE when the WE pin falls while the latches are open
XRST RST RST_N VDD VSS timing_inv wp=1.2u lp=0.2u wn=0.2u $ RST_N reaches CLE and WL_EN within 0.3 ns at ss; longer gate against leakage

* switch the line supply on from the rising edge to the hold tap
XHEAD HEADN CLK CLKH VDD VSS timing_nor2s wpa=1u wpb=1u lp=0.13u wna=1.2u wnb=0.2u $ header on about 0.1 ns after CLK at ss; the tap input only holds it
XHDR VDDL HEADN VDD VDD sg13_lv_pmos w=12u l=0.2u ng=6 as=3.6p ad=3.6p ps=24.6u pd=24.6u $ as wide as the driver pMOS that switch together; a 0.2 um gate leaks far less for the same current

* release precharge
XPCHX PCHX CLK CLKH CE VDD VSS timing_oai21 wpa=1u wpc=0.3u wna=1u wnb=0.3u wnc=1u $ a third of the driver's gate
XPCH PCH_N PCHX VDDL VDD VSS timing_drive wp=3u np=2 wn=1u $ 16 columns of 1.5 um gate and 4 fF of wire, about 100 fF; the fall at the hold tap has no tight limit

* isolate the sense amplifiers
XISOX ISOX CLK CE WE CLKS VDD VSS timing_oai211 wpa=1u wpb=0.3u wpc=0.5u wn=1.2u wnd=0.5u $ fast on writes; the tap branch follows the sense tap on reads
XISO ISO ISOX VDDL VDD VSS timing_drive wp=2.5u np=2 wn=0.8u $ 16 columns of 1.0 um gate and 4 fF of wire, about 90 fF

* enable the write drivers
XWENX WENX CLK CE WE VDD VSS timing_nand3 wp=0.6u wn=0.8u $ weaker than XISOX, so that WEN follows ISO by about 0.09 ns at ss
XWEN WEN WENX VDDL VDD VSS timing_drive wp=3u np=2 wn=1.5u $ 16 columns of 2.4 um gate and 4 fF of wire, about 120 fF; the nMOS closes WEN well ahead of precharge

* fire the sense amplifiers
XSAEX SAEX CLK RDEN CLKS VDD VSS timing_nand3 wp=0.6u wn=2u $ its delay is part of the calibrated SAE time
XSAE SAE SAEX VDDL VDD VSS timing_drive wp=6u np=3 wn=1.5u $ 16 columns of 7.4 um gate and their drawn SAE, about 290 fF

* open the wordline after precharge, close it as SAE fires on reads
* WL_EN runs beside PCH_N rather than from it, and only the weaker WLX keeps it behind PCH_N (by about 0.09 ns
* at ss and 0.04 ns at ff). RST_N cuts the pull-up through WLX while RST turns the reset nMOS on, so the two
* fight only briefly.
XWCX WCX CLK RDEN CLKW VDD VSS timing_nand3 wp=0.6u wn=1u $ as XSAEX, one chain stage earlier, into a lighter gate
XWLX WLX CLK CE WCX RST_N VDD VSS timing_nand4 wp=1u wn=1u $ nMOS weaker than XPCHX; pMOS turn WL_EN off within 0.3 ns of RST_N at ss
XWL WL_EN WLX RST VDDL VDD VSS timing_drive_rst wp=3u np=2 wn=1.5u wnr=1u $ the decoder's 30 um of gate and 40 fF of wire, about 85 fF

* enable the control latches
XCLE CLE CLK CLKH RST VDD VSS timing_nor3s wp=2u np=1 lp=0.13u wpc=2u npc=1 lpc=0.13u wna=2u wnb=0.3u wnc=1u $ 45 fF down within 0.25 ns of CLK and 0.3 ns of RST_N at ss

* enable the data latches
XDLE DLE CLK CLKH WEI VDD VSS timing_nor3s wp=4u np=2 lp=0.13u wpc=2u npc=1 lpc=0.2u wna=3u wnb=0.3u wnc=1u $ 16 columns of about 5.4 um gate and 4 fF of wire, about 180 fF; the data latches must resolve while CLK is low at ss

.ends timing

.subckt timing_delay Y A VDD VSS
XP1 M A VDD VDD sg13_lv_pmos w=0.3u l=0.3u as=0.09p ad=0.09p ps=1.2u pd=1.2u $ long gate sets about half of the stage delay
XN1A M A N1 VSS sg13_lv_nmos w=0.2u l=0.13u as=0.06p ad=0.06p ps=1u pd=1u $ stacked, off in standby
XN1B N1 A VSS VSS sg13_lv_nmos w=0.2u l=0.13u as=0.06p ad=0.06p ps=1u pd=1u $ as XN1A
XP2 Y M VDD VDD sg13_lv_pmos w=0.3u l=0.3u as=0.09p ad=0.09p ps=1.2u pd=1.2u $ as XP1, off in standby
XN2A Y M N2 VSS sg13_lv_nmos w=0.2u l=0.13u as=0.06p ad=0.06p ps=1u pd=1u $ matches XN1A for equal edges
XN2B N2 M VSS VSS sg13_lv_nmos w=0.2u l=0.13u as=0.06p ad=0.06p ps=1u pd=1u $ as XN2A
.ends timing_delay

.subckt timing_tap Y A VDD VSS
XP1 M A VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u $ light load on the chain
XN1A M A N1 VSS sg13_lv_nmos w=0.2u l=0.13u as=0.06p ad=0.06p ps=1u pd=1u $ stacked, off in standby
XN1B N1 A VSS VSS sg13_lv_nmos w=0.2u l=0.13u as=0.06p ad=0.06p ps=1u pd=1u $ as XN1A
XP2 Y M VDD VDD sg13_lv_pmos w=0.6u l=0.5u as=0.18p ad=0.18p ps=1.8u pd=1.8u $ rising edge is part of the calibrated delay; long gate against leakage
XN2 Y M VSS VSS sg13_lv_nmos w=0.8u l=0.13u as=0.24p ad=0.24p ps=2.2u pd=2.2u $ sharp falling edge for the hold tap
.ends timing_tap

.subckt timing_inv Y A VDD VSS wp=0.6u lp=0.13u wn=0.3u
XP Y A VDD VDD sg13_lv_pmos w={wp} l={lp} as={wp*0.3u} ad={wp*0.3u} ps={2*wp+0.6u} pd={2*wp+0.6u}
XN Y A VSS VSS sg13_lv_nmos w={wn} l=0.13u ng={ceil(wn/2u)} as={wn*0.3u} ad={wn*0.3u} ps={2*wn+0.6u} pd={2*wn+0.6u}
.ends timing_inv

.subckt timing_inv_stack Y A VDD VSS wp=0.3u lp=0.5u wn=0.2u
XP Y A VDD VDD sg13_lv_pmos w={wp} l={lp} as={wp*0.3u} ad={wp*0.3u} ps={2*wp+0.6u} pd={2*wp+0.6u}
XNA Y A M VSS sg13_lv_nmos w={wn} l=0.13u as={wn*0.3u} ad={wn*0.3u} ps={2*wn+0.6u} pd={2*wn+0.6u}
XNB M A VSS VSS sg13_lv_nmos w={wn} l=0.13u as={wn*0.3u} ad={wn*0.3u} ps={2*wn+0.6u} pd={2*wn+0.6u}
.ends timing_inv_stack

* line drivers, pMOS source on the switched supply and body on VDD
* The pMOS take a 0.2 um gate, which drives 0.67 as much per um as 0.13 um but leaks 0.27 as much.
.subckt timing_drive Y A VDDL VDD VSS wp=1u np=1 wn=0.5u
XP Y A VDDL VDD sg13_lv_pmos w={wp} l=0.2u ng={np} as={wp*0.3u} ad={wp*0.3u} ps={2*wp+0.6u} pd={2*wp+0.6u}
XN Y A VSS VSS sg13_lv_nmos w={wn} l=0.13u ng={ceil(wn/2u)} as={wn*0.3u} ad={wn*0.3u} ps={2*wn+0.6u} pd={2*wn+0.6u}
.ends timing_drive

.subckt timing_drive_rst Y A R VDDL VDD VSS wp=1u np=1 wn=0.5u wnr=0.5u
XP Y A VDDL VDD sg13_lv_pmos w={wp} l=0.2u ng={np} as={wp*0.3u} ad={wp*0.3u} ps={2*wp+0.6u} pd={2*wp+0.6u}
XN Y A VSS VSS sg13_lv_nmos w={wn} l=0.13u ng={ceil(wn/2u)} as={wn*0.3u} ad={wn*0.3u} ps={2*wn+0.6u} pd={2*wn+0.6u}
XNR Y R VSS VSS sg13_lv_nmos w={wnr} l=0.13u ng={ceil(wnr/2u)} as={wnr*0.3u} ad={wnr*0.3u} ps={2*wnr+0.6u} pd={2*wnr+0.6u}
.ends timing_drive_rst

.subckt timing_nand3 Y A B C VDD VSS wp=0.6u wn=0.9u
XPA Y A VDD VDD sg13_lv_pmos w={wp} l=0.13u as={wp*0.3u} ad={wp*0.3u} ps={2*wp+0.6u} pd={2*wp+0.6u}
XPB Y B VDD VDD sg13_lv_pmos w={wp} l=0.13u as={wp*0.3u} ad={wp*0.3u} ps={2*wp+0.6u} pd={2*wp+0.6u}
XPC Y C VDD VDD sg13_lv_pmos w={wp} l=0.13u as={wp*0.3u} ad={wp*0.3u} ps={2*wp+0.6u} pd={2*wp+0.6u}
XNC Y C M2 VSS sg13_lv_nmos w={wn} l=0.13u ng={ceil(wn/2u)} as={wn*0.3u} ad={wn*0.3u} ps={2*wn+0.6u} pd={2*wn+0.6u}
XNB M2 B M1 VSS sg13_lv_nmos w={wn} l=0.13u ng={ceil(wn/2u)} as={wn*0.3u} ad={wn*0.3u} ps={2*wn+0.6u} pd={2*wn+0.6u}
XNA M1 A VSS VSS sg13_lv_nmos w={wn} l=0.13u ng={ceil(wn/2u)} as={wn*0.3u} ad={wn*0.3u} ps={2*wn+0.6u} pd={2*wn+0.6u}
.ends timing_nand3

.subckt timing_nand4 Y A B C D VDD VSS wp=0.6u wn=1.2u
XPA Y A VDD VDD sg13_lv_pmos w={wp} l=0.13u as={wp*0.3u} ad={wp*0.3u} ps={2*wp+0.6u} pd={2*wp+0.6u}
XPB Y B VDD VDD sg13_lv_pmos w={wp} l=0.13u as={wp*0.3u} ad={wp*0.3u} ps={2*wp+0.6u} pd={2*wp+0.6u}
XPC Y C VDD VDD sg13_lv_pmos w={wp} l=0.13u as={wp*0.3u} ad={wp*0.3u} ps={2*wp+0.6u} pd={2*wp+0.6u}
XPD Y D VDD VDD sg13_lv_pmos w={wp} l=0.13u as={wp*0.3u} ad={wp*0.3u} ps={2*wp+0.6u} pd={2*wp+0.6u}
XNA Y A M1 VSS sg13_lv_nmos w={wn} l=0.13u ng={ceil(wn/2u)} as={wn*0.3u} ad={wn*0.3u} ps={2*wn+0.6u} pd={2*wn+0.6u}
XNB M1 B M2 VSS sg13_lv_nmos w={wn} l=0.13u ng={ceil(wn/2u)} as={wn*0.3u} ad={wn*0.3u} ps={2*wn+0.6u} pd={2*wn+0.6u}
XNC M2 C M3 VSS sg13_lv_nmos w={wn} l=0.13u ng={ceil(wn/2u)} as={wn*0.3u} ad={wn*0.3u} ps={2*wn+0.6u} pd={2*wn+0.6u}
XND M3 D VSS VSS sg13_lv_nmos w={wn} l=0.13u ng={ceil(wn/2u)} as={wn*0.3u} ad={wn*0.3u} ps={2*wn+0.6u} pd={2*wn+0.6u}
.ends timing_nand4

.subckt timing_nor2 Y A B VDD VSS wpa=0.6u wpb=0.6u lp=0.13u wna=0.3u wnb=0.3u
XPA M A VDD VDD sg13_lv_pmos w={wpa} l={lp} as={wpa*0.3u} ad={wpa*0.3u} ps={2*wpa+0.6u} pd={2*wpa+0.6u}
XPB Y B M VDD sg13_lv_pmos w={wpb} l={lp} as={wpb*0.3u} ad={wpb*0.3u} ps={2*wpb+0.6u} pd={2*wpb+0.6u}
XNA Y A VSS VSS sg13_lv_nmos w={wna} l=0.13u ng={ceil(wna/2u)} as={wna*0.3u} ad={wna*0.3u} ps={2*wna+0.6u} pd={2*wna+0.6u}
XNB Y B VSS VSS sg13_lv_nmos w={wnb} l=0.13u ng={ceil(wnb/2u)} as={wnb*0.3u} ad={wnb*0.3u} ps={2*wnb+0.6u} pd={2*wnb+0.6u}
.ends timing_nor2

* NOR gates whose outputs stay high in standby, with every pull-down branch stacked
.subckt timing_nor2s Y A B VDD VSS wpa=0.6u wpb=0.6u lp=0.13u wna=0.6u wnb=0.6u
XPA M A VDD VDD sg13_lv_pmos w={wpa} l={lp} as={wpa*0.3u} ad={wpa*0.3u} ps={2*wpa+0.6u} pd={2*wpa+0.6u}
XPB Y B M VDD sg13_lv_pmos w={wpb} l={lp} as={wpb*0.3u} ad={wpb*0.3u} ps={2*wpb+0.6u} pd={2*wpb+0.6u}
XNA1 Y A NA VSS sg13_lv_nmos w={wna} l=0.13u ng={ceil(wna/2u)} as={wna*0.3u} ad={wna*0.3u} ps={2*wna+0.6u} pd={2*wna+0.6u}
XNA2 NA A VSS VSS sg13_lv_nmos w={wna} l=0.13u ng={ceil(wna/2u)} as={wna*0.3u} ad={wna*0.3u} ps={2*wna+0.6u} pd={2*wna+0.6u}
XNB1 Y B NB VSS sg13_lv_nmos w={wnb} l=0.13u ng={ceil(wnb/2u)} as={wnb*0.3u} ad={wnb*0.3u} ps={2*wnb+0.6u} pd={2*wnb+0.6u}
XNB2 NB B VSS VSS sg13_lv_nmos w={wnb} l=0.13u ng={ceil(wnb/2u)} as={wnb*0.3u} ad={wnb*0.3u} ps={2*wnb+0.6u} pd={2*wnb+0.6u}
.ends timing_nor2s

.subckt timing_nor3s Y A B C VDD VSS wp=1u np=1 lp=0.13u wpc=1u npc=1 lpc=0.13u wna=1u wnb=0.3u wnc=0.3u
XPA M1 A VDD VDD sg13_lv_pmos w={wp} l={lp} ng={np} as={wp*0.3u} ad={wp*0.3u} ps={2*wp+0.6u} pd={2*wp+0.6u}
XPB M2 B M1 VDD sg13_lv_pmos w={wp} l={lp} ng={np} as={wp*0.3u} ad={wp*0.3u} ps={2*wp+0.6u} pd={2*wp+0.6u}
XPC Y C M2 VDD sg13_lv_pmos w={wpc} l={lpc} ng={npc} as={wpc*0.3u} ad={wpc*0.3u} ps={2*wpc+0.6u} pd={2*wpc+0.6u}
XNA1 Y A NA VSS sg13_lv_nmos w={wna} l=0.13u ng={ceil(wna/2u)} as={wna*0.3u} ad={wna*0.3u} ps={2*wna+0.6u} pd={2*wna+0.6u}
XNA2 NA A VSS VSS sg13_lv_nmos w={wna} l=0.13u ng={ceil(wna/2u)} as={wna*0.3u} ad={wna*0.3u} ps={2*wna+0.6u} pd={2*wna+0.6u}
XNB1 Y B NB VSS sg13_lv_nmos w={wnb} l=0.13u ng={ceil(wnb/2u)} as={wnb*0.3u} ad={wnb*0.3u} ps={2*wnb+0.6u} pd={2*wnb+0.6u}
XNB2 NB B VSS VSS sg13_lv_nmos w={wnb} l=0.13u ng={ceil(wnb/2u)} as={wnb*0.3u} ad={wnb*0.3u} ps={2*wnb+0.6u} pd={2*wnb+0.6u}
XNC1 Y C NC VSS sg13_lv_nmos w={wnc} l=0.13u ng={ceil(wnc/2u)} as={wnc*0.3u} ad={wnc*0.3u} ps={2*wnc+0.6u} pd={2*wnc+0.6u}
XNC2 NC C VSS VSS sg13_lv_nmos w={wnc} l=0.13u ng={ceil(wnc/2u)} as={wnc*0.3u} ad={wnc*0.3u} ps={2*wnc+0.6u} pd={2*wnc+0.6u}
.ends timing_nor3s

.subckt timing_oai21 Y A B C VDD VSS wpa=0.6u wpc=0.3u wna=0.6u wnb=0.3u wnc=0.6u
XPA M A VDD VDD sg13_lv_pmos w={wpa} l=0.13u as={wpa*0.3u} ad={wpa*0.3u} ps={2*wpa+0.6u} pd={2*wpa+0.6u}
XPB Y B M VDD sg13_lv_pmos w={wpa} l=0.13u as={wpa*0.3u} ad={wpa*0.3u} ps={2*wpa+0.6u} pd={2*wpa+0.6u}
XPC Y C VDD VDD sg13_lv_pmos w={wpc} l=0.13u as={wpc*0.3u} ad={wpc*0.3u} ps={2*wpc+0.6u} pd={2*wpc+0.6u}
XNA Y A N VSS sg13_lv_nmos w={wna} l=0.13u ng={ceil(wna/2u)} as={wna*0.3u} ad={wna*0.3u} ps={2*wna+0.6u} pd={2*wna+0.6u}
XNB Y B N VSS sg13_lv_nmos w={wnb} l=0.13u ng={ceil(wnb/2u)} as={wnb*0.3u} ad={wnb*0.3u} ps={2*wnb+0.6u} pd={2*wnb+0.6u}
XNC N C VSS VSS sg13_lv_nmos w={wnc} l=0.13u ng={ceil(wnc/2u)} as={wnc*0.3u} ad={wnc*0.3u} ps={2*wnc+0.6u} pd={2*wnc+0.6u}
.ends timing_oai21

.subckt timing_oai211 Y A B C D VDD VSS wpa=0.6u wpb=0.3u wpc=0.3u wn=0.9u wnd=0.9u
XPA Y A VDD VDD sg13_lv_pmos w={wpa} l=0.13u as={wpa*0.3u} ad={wpa*0.3u} ps={2*wpa+0.6u} pd={2*wpa+0.6u}
XPB Y B VDD VDD sg13_lv_pmos w={wpb} l=0.13u as={wpb*0.3u} ad={wpb*0.3u} ps={2*wpb+0.6u} pd={2*wpb+0.6u}
XPC M C VDD VDD sg13_lv_pmos w={wpc} l=0.13u as={wpc*0.3u} ad={wpc*0.3u} ps={2*wpc+0.6u} pd={2*wpc+0.6u}
XPD Y D M VDD sg13_lv_pmos w={wpc} l=0.13u as={wpc*0.3u} ad={wpc*0.3u} ps={2*wpc+0.6u} pd={2*wpc+0.6u}
XNA Y A N1 VSS sg13_lv_nmos w={wn} l=0.13u ng={ceil(wn/2u)} as={wn*0.3u} ad={wn*0.3u} ps={2*wn+0.6u} pd={2*wn+0.6u}
XNB N1 B N2 VSS sg13_lv_nmos w={wn} l=0.13u ng={ceil(wn/2u)} as={wn*0.3u} ad={wn*0.3u} ps={2*wn+0.6u} pd={2*wn+0.6u}
XNC N2 C VSS VSS sg13_lv_nmos w={wn} l=0.13u ng={ceil(wn/2u)} as={wn*0.3u} ad={wn*0.3u} ps={2*wn+0.6u} pd={2*wn+0.6u}
XND N2 D VSS VSS sg13_lv_nmos w={wnd} l=0.13u ng={ceil(wnd/2u)} as={wnd*0.3u} ad={wnd*0.3u} ps={2*wnd+0.6u} pd={2*wnd+0.6u}
.ends timing_oai211
