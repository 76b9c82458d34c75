* DAWRA sense amplifier

.subckt sense_amp BL BLB SAE ISO Q VDD VSS

* bitline isolation
XISO1 BL ISO SN VDD sg13_lv_pmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u $ tracks the bitline within a few mV before ISO rises
XISO2 BLB ISO SNB VDD sg13_lv_pmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u $ as XISO1

* sense latch
XSP1 SN SNB VDD VDD sg13_lv_pmos w=0.5u l=0.26u as=0.15p ad=0.15p ps=1.6u pd=1.6u $ long gate for matching
XSP2 SNB SN VDD VDD sg13_lv_pmos w=0.5u l=0.26u as=0.15p ad=0.15p ps=1.6u pd=1.6u $ as XSP1
XSN1 SN SNB TAIL VSS sg13_lv_nmos w=1u l=0.26u as=0.3p ad=0.3p ps=2.6u pd=2.6u $ input pair sets the offset, about 8 mV sigma per device
XSN2 SNB SN TAIL VSS sg13_lv_nmos w=1u l=0.26u as=0.3p ad=0.3p ps=2.6u pd=2.6u $ as XSN1

* tail, two in series
* The pair is on in standby and holds TAIL near VDD, so a single off tail device would
* see the whole supply. Two in series leak several times less.
XT1 TAIL SAE FOOT VSS sg13_lv_nmos w=0.8u l=0.13u as=0.24p ad=0.24p ps=2.2u pd=2.2u $ resolves 100 mV in about 0.2 ns at ss
XT2 FOOT SAE VSS VSS sg13_lv_nmos w=0.8u l=0.13u as=0.24p ad=0.24p ps=2.2u pd=2.2u $ as XT1

* local inverse of the sense enable
XEP SAEB SAE VDD VDD sg13_lv_pmos w=0.4u l=0.13u as=0.12p ad=0.12p ps=1.4u pd=1.4u
XEN1 SAEB SAE EN VSS sg13_lv_nmos w=0.6u l=0.13u as=0.18p ad=0.18p ps=1.8u pd=1.8u $ stacked, off in standby; drives SAEB, about 4 fF of wire and 3 um of gate
XEN2 EN SAE VSS VSS sg13_lv_nmos w=0.6u l=0.13u as=0.18p ad=0.18p ps=1.8u pd=1.8u $ as XEN1

* loser detect, powered only while sensing
XDH DH SAEB VDD VDD sg13_lv_pmos w=0.8u l=0.2u as=0.24p ad=0.24p ps=2.2u pd=2.2u $ off in standby, where both detect pMOS would leak at full supply
XDP1 SNX SN DH VDD sg13_lv_pmos w=0.4u l=0.2u as=0.12p ad=0.12p ps=1.4u pd=1.4u
XDN1 SNX SN VSS VSS sg13_lv_nmos w=0.2u l=0.13u as=0.06p ad=0.06p ps=1.0u pd=1.0u
XDP2 SNBX SNB DH VDD sg13_lv_pmos w=0.4u l=0.2u as=0.12p ad=0.12p ps=1.4u pd=1.4u
XDN2 SNBX SNB VSS VSS sg13_lv_nmos w=0.2u l=0.13u as=0.06p ad=0.06p ps=1.0u pd=1.0u

* write stacks into the output latch
* Put the SAE-gated device next to the latch node. The inner nodes float while SAE is low,
* and their charge must not reach OQ or OQB. The latch's own inverters are off while SAE is
* high, so the stacks only charge its nodes and need no strength.
XWN1 OQ SAE WN1 VSS sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XWN2 WN1 SNX VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XWN3 OQB SAE WN3 VSS sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XWN4 WN3 SNBX VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XWP1 OQB SAEB WP1 VDD sg13_lv_pmos w=0.6u l=0.2u as=0.18p ad=0.18p ps=1.8u pd=1.8u
XWP2 WP1 SN VDD VDD sg13_lv_pmos w=0.6u l=0.2u as=0.18p ad=0.18p ps=1.8u pd=1.8u
XWP3 OQ SAEB WP3 VDD sg13_lv_pmos w=0.6u l=0.2u as=0.18p ad=0.18p ps=1.8u pd=1.8u
XWP4 WP3 SNB VDD VDD sg13_lv_pmos w=0.6u l=0.2u as=0.18p ad=0.18p ps=1.8u pd=1.8u

* hardened output latch, switched off while SAE writes it
XOP1 OQ OQG OP1 VDD sg13_lv_pmos w=0.8u l=0.5u as=0.24p ad=0.24p ps=2.2u pd=2.2u $ as the bitcell, for the same critical charge
XOPE1 OP1 SAE VDD VDD sg13_lv_pmos w=1.6u l=0.13u as=0.48p ad=0.48p ps=3.8u pd=3.8u $ short and twice as wide, so the stack keeps most of the current
XON1 OQ OQG ON1 VSS sg13_lv_nmos w=0.2u l=0.13u as=0.06p ad=0.06p ps=1.0u pd=1.0u $ as the bitcell
XONE1 ON1 SAEB VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u $ wider than XON1, on while closed
XOP2 OQB OQBG OP2 VDD sg13_lv_pmos w=0.8u l=0.5u as=0.24p ad=0.24p ps=2.2u pd=2.2u $ as XOP1
XOPE2 OP2 SAE VDD VDD sg13_lv_pmos w=1.6u l=0.13u as=0.48p ad=0.48p ps=3.8u pd=3.8u
XON2 OQB OQBG ON2 VSS sg13_lv_nmos w=0.2u l=0.13u as=0.06p ad=0.06p ps=1.0u pd=1.0u $ as XON1
XONE2 ON2 SAEB VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
XR1 OQB OQG VSS rhigh w=0.5e-6 l=10e-6 b=3 $ as the bitcell
XR2 OQ OQBG VSS rhigh w=0.5e-6 l=10e-6 b=3 $ as XR1

* output buffer
XQP Q OQB VDD VDD sg13_lv_pmos w=0.6u l=0.3u as=0.18p ad=0.18p ps=1.8u pd=1.8u $ drives a flip-flop input; a 0.3 um gate leaks half as much as 0.2 um
XQN Q OQB VSS VSS sg13_lv_nmos w=0.2u l=0.13u as=0.06p ad=0.06p ps=1.0u pd=1.0u $ least leakage

.ends sense_amp
