* DAWRA column

.subckt column WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ VDDC0 VDDC1 VDDC2 VDDC3 VDDC4 VDDC5 VDDC6 VDDC7 VDDC8 VDDC9 VDDC10 VDDC11 VDDC12 VDDC13 VDDC14 VDDC15
+ PCH_N DLE WEN SAE ISO D Q VDD VSS

* cells
XCELL0 BL BLB WL0 VDDC0 VDD VSS bitcell
XCELL1 BL BLB WL1 VDDC1 VDD VSS bitcell
XCELL2 BL BLB WL2 VDDC2 VDD VSS bitcell
XCELL3 BL BLB WL3 VDDC3 VDD VSS bitcell
XCELL4 BL BLB WL4 VDDC4 VDD VSS bitcell
XCELL5 BL BLB WL5 VDDC5 VDD VSS bitcell
XCELL6 BL BLB WL6 VDDC6 VDD VSS bitcell
XCELL7 BL BLB WL7 VDDC7 VDD VSS bitcell
XCELL8 BL BLB WL8 VDDC8 VDD VSS bitcell
XCELL9 BL BLB WL9 VDDC9 VDD VSS bitcell
XCELL10 BL BLB WL10 VDDC10 VDD VSS bitcell
XCELL11 BL BLB WL11 VDDC11 VDD VSS bitcell
XCELL12 BL BLB WL12 VDDC12 VDD VSS bitcell
XCELL13 BL BLB WL13 VDDC13 VDD VSS bitcell
XCELL14 BL BLB WL14 VDDC14 VDD VSS bitcell
XCELL15 BL BLB WL15 VDDC15 VDD VSS bitcell

* periphery
XPCH BL BLB PCH_N VDD precharge
XWD D DLE WEN BL BLB VDD VSS write_driver
XSA BL BLB SAE ISO Q VDD VSS sense_amp

.ends column
