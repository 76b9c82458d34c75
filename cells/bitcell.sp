* DAWRA hardened bitcell

.subckt bitcell BL BLB WL VDDC VDD VSS

* storage inverters on the row supply
XPU1 Q QG VDDC VDD sg13_lv_pmos w=0.9u l=0.3u as=0.27p ad=0.27p ps=2.4u pd=2.4u $ 45 uA restoring current at ss 125 C for 20 fC; long gate against leakage
XPD1 Q QG VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u $ least leakage at minimum length; switch point near VDD/2 with the pull-up
XPU2 QB QBG VDDC VDD sg13_lv_pmos w=0.9u l=0.3u as=0.27p ad=0.27p ps=2.4u pd=2.4u $ as XPU1
XPD2 QB QBG VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u $ as XPD1

* cross-coupled gate resistors
XR1 QB QG VSS rhigh w=0.5e-6 l=48e-6 $ tau near 1 ns at typical with the gate and resistor end capacitance
XR2 Q QBG VSS rhigh w=0.5e-6 l=48e-6 $ as XR1

* access devices
XPG1 BL WL Q VSS sg13_lv_nmos w=0.24u l=0.13u as=0.072p ad=0.072p ps=1.08u pd=1.08u $ cell ratio 1.25 for read stability
XPG2 BLB WL QB VSS sg13_lv_nmos w=0.24u l=0.13u as=0.072p ad=0.072p ps=1.08u pd=1.08u $ as XPG1

.ends bitcell
