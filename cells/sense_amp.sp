* DAWRA sense amplifier

.subckt sense_amp BL BLB SAE Q VDD VSS

* bitline isolation
XISO1 BL SAE SN VDD sg13_lv_pmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u $ tracks the bitline within a few mV before SAE
XISO2 BLB SAE SNB VDD sg13_lv_pmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u $ as XISO1

* sense latch
XSP1 SN SNB VDD VDD sg13_lv_pmos w=0.5u l=0.26u as=0.15p ad=0.15p ps=1.6u pd=1.6u $ long gate for matching
XSP2 SNB SN VDD VDD sg13_lv_pmos w=0.5u l=0.26u as=0.15p ad=0.15p ps=1.6u pd=1.6u $ as XSP1
XSN1 SN SNB TAIL VSS sg13_lv_nmos w=1u l=0.26u as=0.3p ad=0.3p ps=2.6u pd=2.6u $ input pair sets the offset, about 8 mV sigma per device
XSN2 SNB SN TAIL VSS sg13_lv_nmos w=1u l=0.26u as=0.3p ad=0.3p ps=2.6u pd=2.6u $ as XSN1
XT TAIL SAE FOOT VSS sg13_lv_nmos w=1.5u l=0.13u as=0.45p ad=0.45p ps=3.6u pd=3.6u $ in series with the shared foot to cut standby leakage

* shared foot and enable inverter
XF FOOT SAE VSS VSS sg13_lv_nmos w=3u l=0.13u as=0.9p ad=0.9p ps=6.6u pd=6.6u $ carries the tail and one write stack at once
XEP SAEB SAE VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XEN1 SAEB SAE EN VSS sg13_lv_nmos w=0.4u l=0.13u as=0.12p ad=0.12p ps=1.4u pd=1.4u $ stacked, a single narrow nMOS leaks 2 nA at ff 125 C
XEN2 EN SAE VSS VSS sg13_lv_nmos w=0.4u l=0.13u as=0.12p ad=0.12p ps=1.4u pd=1.4u $ as XEN1

* loser detect
XDP1 SNX SN VDD VDD sg13_lv_pmos w=0.4u l=0.13u as=0.12p ad=0.12p ps=1.4u pd=1.4u
XDN1 SNX SN VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
XDP2 SNBX SNB VDD VDD sg13_lv_pmos w=0.4u l=0.13u as=0.12p ad=0.12p ps=1.4u pd=1.4u
XDN2 SNBX SNB VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u

* write stacks
* Put the SAE-gated device next to the latch node. The inner nodes float while SAE is low,
* and a write that drags SN low must not share their charge with OQ or OQB.
XWN1 OQ SAE WN1 VSS sg13_lv_nmos w=1.5u l=0.13u as=0.45p ad=0.45p ps=3.6u pd=3.6u $ two in series with the foot must overpower the 45 uA restoring pMOS
XWN2 WN1 SNX FOOT VSS sg13_lv_nmos w=1.5u l=0.13u as=0.45p ad=0.45p ps=3.6u pd=3.6u $ as XWN1
XWN3 OQB SAE WN3 VSS sg13_lv_nmos w=1.5u l=0.13u as=0.45p ad=0.45p ps=3.6u pd=3.6u $ as XWN1
XWN4 WN3 SNBX FOOT VSS sg13_lv_nmos w=1.5u l=0.13u as=0.45p ad=0.45p ps=3.6u pd=3.6u $ as XWN1
XWP1 OQB SAEB WP1 VDD sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u $ pair must overpower the storage nMOS
XWP2 WP1 SN VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u $ as XWP1
XWP3 OQ SAEB WP3 VDD sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u $ as XWP1
XWP4 WP3 SNB VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u $ as XWP1

* hardened output latch, switched off while SAE writes it
* Turn the storage inverters off while SAE is high, so the write stacks never fight them and a
* read that changes Q costs only the charge of the storage nodes.
XOP1 OQ OQG OP1 VDD sg13_lv_pmos w=0.9u l=0.3u as=0.27p ad=0.27p ps=2.4u pd=2.4u $ 45 uA restoring current at ss 125 C for 20 fC; long gate against leakage
XOPE1 OP1 SAE VDD VDD sg13_lv_pmos w=1.8u l=0.13u as=0.54p ad=0.54p ps=4.2u pd=4.2u $ wide so that the stack keeps nearly all of that current
XON1 OQ OQG ON1 VSS sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u $ least leakage at minimum length
XONE1 ON1 SAEB VSS VSS sg13_lv_nmos w=0.6u l=0.13u as=0.18p ad=0.18p ps=1.8u pd=1.8u
XOP2 OQB OQBG OP2 VDD sg13_lv_pmos w=0.9u l=0.3u as=0.27p ad=0.27p ps=2.4u pd=2.4u $ as XOP1
XOPE2 OP2 SAE VDD VDD sg13_lv_pmos w=1.8u l=0.13u as=0.54p ad=0.54p ps=4.2u pd=4.2u
XON2 OQB OQBG ON2 VSS sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u $ as XON1
XONE2 ON2 SAEB VSS VSS sg13_lv_nmos w=0.6u l=0.13u as=0.18p ad=0.18p ps=1.8u pd=1.8u
XR1 OQB OQG VSS rhigh w=0.5e-6 l=48e-6 $ tau near 1 ns at typical with the gate and resistor end capacitance
XR2 OQ OQBG VSS rhigh w=0.5e-6 l=48e-6 $ as XR1

* output buffer
XQP Q OQB VDD VDD sg13_lv_pmos w=0.45u l=0.2u as=0.135p ad=0.135p ps=1.5u pd=1.5u $ longer gate against leakage
XQN Q OQB VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u $ leaks no more than the minimum width

.ends sense_amp
