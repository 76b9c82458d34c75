* DAWRA macro

.subckt dawra CLK CE WE RST_N A0 A1 A2 A3
+ D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15
+ VDD VSS

* control latches, open while the clock is low
XLCE CE CLE RST_N CE_Q CE_N VDD VSS control_latch
XLWE WE CLE RST_N WE_Q WE_N VDD VSS control_latch
XLA0 A0 CLE RST_N AQ0 AN0 VDD VSS control_latch
XLA1 A1 CLE RST_N AQ1 AN1 VDD VSS control_latch
XLA2 A2 CLE RST_N AQ2 AN2 VDD VSS control_latch
XLA3 A3 CLE RST_N AQ3 AN3 VDD VSS control_latch

* timing and row selection
XTIM CLK CE_Q WE_Q WE RST_N PCH_N WL_EN SAE ISO WEN DLE CLE VDD VSS timing
XDEC AQ0 AQ1 AQ2 AQ3 AN0 AN1 AN2 AN3 WL_EN WE_Q WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ VDDC0 VDDC1 VDDC2 VDDC3 VDDC4 VDDC5 VDDC6 VDDC7 VDDC8 VDDC9 VDDC10 VDDC11 VDDC12 VDDC13 VDDC14 VDDC15 VDD VSS row_decoder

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
+ PCH_N DLE WEN SAE ISO D0 Q0 VDD VSS column
XCOL1 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ VDDC0 VDDC1 VDDC2 VDDC3 VDDC4 VDDC5 VDDC6 VDDC7 VDDC8 VDDC9 VDDC10 VDDC11 VDDC12 VDDC13 VDDC14 VDDC15
+ PCH_N DLE WEN SAE ISO D1 Q1 VDD VSS column
XCOL2 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ VDDC0 VDDC1 VDDC2 VDDC3 VDDC4 VDDC5 VDDC6 VDDC7 VDDC8 VDDC9 VDDC10 VDDC11 VDDC12 VDDC13 VDDC14 VDDC15
+ PCH_N DLE WEN SAE ISO D2 Q2 VDD VSS column
XCOL3 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ VDDC0 VDDC1 VDDC2 VDDC3 VDDC4 VDDC5 VDDC6 VDDC7 VDDC8 VDDC9 VDDC10 VDDC11 VDDC12 VDDC13 VDDC14 VDDC15
+ PCH_N DLE WEN SAE ISO D3 Q3 VDD VSS column
XCOL4 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ VDDC0 VDDC1 VDDC2 VDDC3 VDDC4 VDDC5 VDDC6 VDDC7 VDDC8 VDDC9 VDDC10 VDDC11 VDDC12 VDDC13 VDDC14 VDDC15
+ PCH_N DLE WEN SAE ISO D4 Q4 VDD VSS column
XCOL5 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ VDDC0 VDDC1 VDDC2 VDDC3 VDDC4 VDDC5 VDDC6 VDDC7 VDDC8 VDDC9 VDDC10 VDDC11 VDDC12 VDDC13 VDDC14 VDDC15
+ PCH_N DLE WEN SAE ISO D5 Q5 VDD VSS column
XCOL6 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ VDDC0 VDDC1 VDDC2 VDDC3 VDDC4 VDDC5 VDDC6 VDDC7 VDDC8 VDDC9 VDDC10 VDDC11 VDDC12 VDDC13 VDDC14 VDDC15
+ PCH_N DLE WEN SAE ISO D6 Q6 VDD VSS column
XCOL7 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ VDDC0 VDDC1 VDDC2 VDDC3 VDDC4 VDDC5 VDDC6 VDDC7 VDDC8 VDDC9 VDDC10 VDDC11 VDDC12 VDDC13 VDDC14 VDDC15
+ PCH_N DLE WEN SAE ISO D7 Q7 VDD VSS column
XCOL8 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ VDDC0 VDDC1 VDDC2 VDDC3 VDDC4 VDDC5 VDDC6 VDDC7 VDDC8 VDDC9 VDDC10 VDDC11 VDDC12 VDDC13 VDDC14 VDDC15
+ PCH_N DLE WEN SAE ISO D8 Q8 VDD VSS column
XCOL9 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ VDDC0 VDDC1 VDDC2 VDDC3 VDDC4 VDDC5 VDDC6 VDDC7 VDDC8 VDDC9 VDDC10 VDDC11 VDDC12 VDDC13 VDDC14 VDDC15
+ PCH_N DLE WEN SAE ISO D9 Q9 VDD VSS column
XCOL10 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ VDDC0 VDDC1 VDDC2 VDDC3 VDDC4 VDDC5 VDDC6 VDDC7 VDDC8 VDDC9 VDDC10 VDDC11 VDDC12 VDDC13 VDDC14 VDDC15
+ PCH_N DLE WEN SAE ISO D10 Q10 VDD VSS column
XCOL11 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ VDDC0 VDDC1 VDDC2 VDDC3 VDDC4 VDDC5 VDDC6 VDDC7 VDDC8 VDDC9 VDDC10 VDDC11 VDDC12 VDDC13 VDDC14 VDDC15
+ PCH_N DLE WEN SAE ISO D11 Q11 VDD VSS column
XCOL12 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ VDDC0 VDDC1 VDDC2 VDDC3 VDDC4 VDDC5 VDDC6 VDDC7 VDDC8 VDDC9 VDDC10 VDDC11 VDDC12 VDDC13 VDDC14 VDDC15
+ PCH_N DLE WEN SAE ISO D12 Q12 VDD VSS column
XCOL13 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ VDDC0 VDDC1 VDDC2 VDDC3 VDDC4 VDDC5 VDDC6 VDDC7 VDDC8 VDDC9 VDDC10 VDDC11 VDDC12 VDDC13 VDDC14 VDDC15
+ PCH_N DLE WEN SAE ISO D13 Q13 VDD VSS column
XCOL14 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ VDDC0 VDDC1 VDDC2 VDDC3 VDDC4 VDDC5 VDDC6 VDDC7 VDDC8 VDDC9 VDDC10 VDDC11 VDDC12 VDDC13 VDDC14 VDDC15
+ PCH_N DLE WEN SAE ISO D14 Q14 VDD VSS column
XCOL15 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ VDDC0 VDDC1 VDDC2 VDDC3 VDDC4 VDDC5 VDDC6 VDDC7 VDDC8 VDDC9 VDDC10 VDDC11 VDDC12 VDDC13 VDDC14 VDDC15
+ PCH_N DLE WEN SAE ISO D15 Q15 VDD VSS column

.ends dawra
