* DAWRA write driver with hardened data latch

.subckt write_driver D DLE WEN BL BLB VDD VSS

* local enables
XPDLN DLEN DLE VDD VDD sg13_lv_pmos w=0.3u l=0.5u as=0.09p ad=0.09p ps=1.2u pd=1.2u $ off while open, long gate against leakage
XNDLN1 DLEN DLE DLN VSS sg13_lv_nmos w=0.2u l=0.13u as=0.06p ad=0.06p ps=1.0u pd=1.0u $ stacked, off while closed
XNDLN2 DLN DLE VSS VSS sg13_lv_nmos w=0.2u l=0.13u as=0.06p ad=0.06p ps=1.0u pd=1.0u
XPWEN WENN WEN VDD VDD sg13_lv_pmos w=0.4u l=0.13u as=0.12p ad=0.12p ps=1.4u pd=1.4u $ turns both driver pMOS stacks off
XNWEN1 WENN WEN WNN VSS sg13_lv_nmos w=0.4u l=0.13u as=0.12p ad=0.12p ps=1.4u pd=1.4u $ stacked, off in standby
XNWEN2 WNN WEN VSS VSS sg13_lv_nmos w=0.4u l=0.13u as=0.12p ad=0.12p ps=1.4u pd=1.4u

* data input, both polarities
XPDI DB D VDD VDD sg13_lv_pmos w=0.5u l=0.5u as=0.15p ad=0.15p ps=1.6u pd=1.6u $ one input pMOS is always off, long gate against leakage
XNDI1 DB D NDI VSS sg13_lv_nmos w=0.2u l=0.13u as=0.06p ad=0.06p ps=1.0u pd=1.0u $ stacked against leakage
XNDI2 NDI D VSS VSS sg13_lv_nmos w=0.2u l=0.13u as=0.06p ad=0.06p ps=1.0u pd=1.0u
XPDT DT DB VDD VDD sg13_lv_pmos w=0.5u l=0.5u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XNDT1 DT DB NDT VSS sg13_lv_nmos w=0.2u l=0.13u as=0.06p ad=0.06p ps=1.0u pd=1.0u
XNDT2 NDT DB VSS VSS sg13_lv_nmos w=0.2u l=0.13u as=0.06p ad=0.06p ps=1.0u pd=1.0u

* pass gates into both storage nodes
* Keep the pass gates small. The resistor limits the charging current to a few uA, and a
* closed latch holding the opposite of D leaks through both gates.
XNPQ1 DT DLE NPQ VSS sg13_lv_nmos w=0.2u l=0.13u as=0.06p ad=0.06p ps=1.0u pd=1.0u $ stacked, off while closed
XNPQ2 NPQ DLE LQ VSS sg13_lv_nmos w=0.2u l=0.13u as=0.06p ad=0.06p ps=1.0u pd=1.0u
XPPQ DT DLEN LQ VDD sg13_lv_pmos w=0.3u l=0.5u as=0.09p ad=0.09p ps=1.2u pd=1.2u $ long gate against leakage
XNPQB1 DB DLE NPQB VSS sg13_lv_nmos w=0.2u l=0.13u as=0.06p ad=0.06p ps=1.0u pd=1.0u
XNPQB2 NPQB DLE LQB VSS sg13_lv_nmos w=0.2u l=0.13u as=0.06p ad=0.06p ps=1.0u pd=1.0u
XPPQB DB DLEN LQB VDD sg13_lv_pmos w=0.3u l=0.5u as=0.09p ad=0.09p ps=1.2u pd=1.2u

* storage inverters, sized as the bitcell and switched off while the latch is open
XPL1 LQ LQG PL1 VDD sg13_lv_pmos w=0.8u l=0.5u as=0.24p ad=0.24p ps=2.2u pd=2.2u $ as the bitcell pull-up
XPE1 PL1 DLE VDD VDD sg13_lv_pmos w=1.6u l=0.13u as=0.48p ad=0.48p ps=3.8u pd=3.8u $ short and twice as wide, so the stack keeps most of the current
XNL1 LQ LQG NL1 VSS sg13_lv_nmos w=0.2u l=0.13u as=0.06p ad=0.06p ps=1.0u pd=1.0u $ as the bitcell pull-down
XNE1 NL1 DLEN VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u $ wider than XNL1, on while closed
XPL2 LQB LQBG PL2 VDD sg13_lv_pmos w=0.8u l=0.5u as=0.24p ad=0.24p ps=2.2u pd=2.2u
XPE2 PL2 DLE VDD VDD sg13_lv_pmos w=1.6u l=0.13u as=0.48p ad=0.48p ps=3.8u pd=3.8u
XNL2 LQB LQBG NL2 VSS sg13_lv_nmos w=0.2u l=0.13u as=0.06p ad=0.06p ps=1.0u pd=1.0u
XNE2 NL2 DLEN VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u

* feedback resistors
XRL1 LQB LQG VSS rhigh w=0.5e-6 l=10e-6 b=3 $ as the bitcell
XRL2 LQ LQBG VSS rhigh w=0.5e-6 l=10e-6 b=3

* tri-state bitline drivers, BL follows D
* The WEN device of the stack whose data device is on sees the whole supply in standby,
* so its width is the driver's leakage (4 nA a column at ff 125 C).
XPB1 BLP1 WENN VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.18p ad=0.18p ps=1.8u pd=1.8u $ only holds the high bitline against one access device
XPB2 BL LQB BLP1 VDD sg13_lv_pmos w=0.6u l=0.13u as=0.18p ad=0.18p ps=1.8u pd=1.8u $ as XPB1
XNB2 BL LQB BLN1 VSS sg13_lv_nmos w=0.6u l=0.13u as=0.18p ad=0.18p ps=1.8u pd=1.8u $ pulls 80 fF below the switch point in about 0.5 ns at ss
XNB1 BLN1 WEN VSS VSS sg13_lv_nmos w=0.6u l=0.13u as=0.18p ad=0.18p ps=1.8u pd=1.8u $ as XNB2
XPC1 BLBP1 WENN VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.18p ad=0.18p ps=1.8u pd=1.8u
XPC2 BLB LQ BLBP1 VDD sg13_lv_pmos w=0.6u l=0.13u as=0.18p ad=0.18p ps=1.8u pd=1.8u
XNC2 BLB LQ BLBN1 VSS sg13_lv_nmos w=0.6u l=0.13u as=0.18p ad=0.18p ps=1.8u pd=1.8u
XNC1 BLBN1 WEN VSS VSS sg13_lv_nmos w=0.6u l=0.13u as=0.18p ad=0.18p ps=1.8u pd=1.8u

.ends write_driver
