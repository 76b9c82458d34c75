* DAWRA hardened bitcell

.subckt bitcell BL BLB WL VDDC VDD VSS

* storage inverters on the row supply
XPU1 Q QG VDDC VDD sg13_lv_pmos w=0.8u l=0.5u as=0.24p ad=0.24p ps=2.2u pd=2.2u $ restoring current for 40 fC at ss 125 C; a long gate leaks less for the same current
XPD1 Q QG VSS VSS sg13_lv_nmos w=0.2u l=0.13u as=0.06p ad=0.06p ps=1.0u pd=1.0u $ 0.2 um leaks least, 1.7 nA at ff 125 C; 0.15 um leaks 2.2 nA
XPU2 QB QBG VDDC VDD sg13_lv_pmos w=0.8u l=0.5u as=0.24p ad=0.24p ps=2.2u pd=2.2u $ as XPU1
XPD2 QB QBG VSS VSS sg13_lv_nmos w=0.2u l=0.13u as=0.06p ad=0.06p ps=1.0u pd=1.0u $ as XPD1

* cross-coupled gate resistors
XR1 QB QG VSS rhigh w=0.5e-6 l=10e-6 b=3 $ one serpentine of four 10 um stripes; 40 um meets 40 fC at fs 125 C with write within 8 ns at ss -40 C
XR2 Q QBG VSS rhigh w=0.5e-6 l=10e-6 b=3 $ as XR1

* access devices
XPG1 BL WL Q VSS sg13_lv_nmos w=0.2u l=0.13u as=0.06p ad=0.06p ps=1.0u pd=1.0u $ least leakage; cell ratio 1 holds read SNM through the high switch point
XPG2 BLB WL QB VSS sg13_lv_nmos w=0.2u l=0.13u as=0.06p ad=0.06p ps=1.0u pd=1.0u $ as XPG1

.ends bitcell
