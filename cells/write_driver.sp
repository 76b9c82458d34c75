* DAWRA write driver with hardened data latch

.subckt write_driver D DLE WEN BL BLB VDD VSS

* local enables
XPDLN DLEN DLE VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u $ local inverse for the pass gates
XNDLN DLEN DLE VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.9u pd=0.9u
XPWEN WENN WEN VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.18p ad=0.18p ps=2.0u pd=2.0u $ drives both driver pMOS stacks
XNWEN WENN WEN VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u

* data input, both polarities
XPDI DB D VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.18p ad=0.18p ps=2.0u pd=2.0u $ charges a storage node and its resistor through the pass gate
XNDI DB D VSS VSS sg13_lv_nmos w=0.4u l=0.13u as=0.12p ad=0.12p ps=1.4u pd=1.4u
XPDT DT DB VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.18p ad=0.18p ps=2.0u pd=2.0u
XNDT DT DB VSS VSS sg13_lv_nmos w=0.4u l=0.13u as=0.12p ad=0.12p ps=1.4u pd=1.4u

* pass gates into both storage nodes
XNPQ DT DLE LQ VSS sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u $ both nodes are forced, so the gates settle in about one time constant
XPPQ DT DLEN LQ VDD sg13_lv_pmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XNPQB DB DLE LQB VSS sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XPPQB DB DLEN LQB VDD sg13_lv_pmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u

* storage inverters, sized as the bitcell and switched off while the latch is open
* Turn both inverters off while DLE is high, so the pass gates never fight them and the
* data input costs only the charge of the storage nodes.
XPL1 LQ LQG PL1 VDD sg13_lv_pmos w=0.9u l=0.3u as=0.27p ad=0.27p ps=2.4u pd=2.4u $ same restoring current as the cell for the same critical charge
XPE1 PL1 DLE VDD VDD sg13_lv_pmos w=1.8u l=0.13u as=0.54p ad=0.54p ps=4.2u pd=4.2u $ wide so that the stack keeps nearly all of that current
XNL1 LQ LQG NL1 VSS sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
XNE1 NL1 DLEN VSS VSS sg13_lv_nmos w=0.6u l=0.13u as=0.18p ad=0.18p ps=1.8u pd=1.8u
XPL2 LQB LQBG PL2 VDD sg13_lv_pmos w=0.9u l=0.3u as=0.27p ad=0.27p ps=2.4u pd=2.4u
XPE2 PL2 DLE VDD VDD sg13_lv_pmos w=1.8u l=0.13u as=0.54p ad=0.54p ps=4.2u pd=4.2u
XNL2 LQB LQBG NL2 VSS sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
XNE2 NL2 DLEN VSS VSS sg13_lv_nmos w=0.6u l=0.13u as=0.18p ad=0.18p ps=1.8u pd=1.8u

* feedback resistors
XRL1 LQB LQG VSS rhigh w=0.5e-6 l=48e-6 $ as the bitcell
XRL2 LQ LQBG VSS rhigh w=0.5e-6 l=48e-6

* tri-state bitline drivers, BL follows D
XPB1 BLP1 WENN VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u $ raises a written bitline to VDD within the write budget
XPB2 BL LQB BLP1 VDD sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
XNB2 BL LQB BLN1 VSS sg13_lv_nmos w=1.5u l=0.13u as=0.45p ad=0.45p ps=3.6u pd=3.6u $ pulls 60 fF to ground in about 0.3 ns against the cell
XNB1 BLN1 WEN VSS VSS sg13_lv_nmos w=1.5u l=0.13u as=0.45p ad=0.45p ps=3.6u pd=3.6u
XPC1 BLBP1 WENN VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
XPC2 BLB LQ BLBP1 VDD sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
XNC2 BLB LQ BLBN1 VSS sg13_lv_nmos w=1.5u l=0.13u as=0.45p ad=0.45p ps=3.6u pd=3.6u
XNC1 BLBN1 WEN VSS VSS sg13_lv_nmos w=1.5u l=0.13u as=0.45p ad=0.45p ps=3.6u pd=3.6u

.ends write_driver
