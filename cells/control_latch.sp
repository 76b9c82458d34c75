* DAWRA hardened control latch

.subckt control_latch D CLE RST_N Q QN VDD VSS

* local enable and clear
XPCE CLEN CLE VDD VDD sg13_lv_pmos w=0.3u l=0.5u as=0.09p ad=0.09p ps=1.2u pd=1.2u $ off while open, long gate against leakage
XNCE1 CLEN CLE NCE VSS sg13_lv_nmos w=0.2u l=0.13u as=0.06p ad=0.06p ps=1.0u pd=1.0u $ stacked, off while closed
XNCE2 NCE CLE VSS VSS sg13_lv_nmos w=0.2u l=0.13u as=0.06p ad=0.06p ps=1.0u pd=1.0u
XPRS RST RST_N VDD VDD sg13_lv_pmos w=0.2u l=1u as=0.06p ad=0.06p ps=1.0u pd=1.0u $ off outside reset, clear timing is loose
XNRS RST RST_N VSS VSS sg13_lv_nmos w=0.2u l=0.13u as=0.06p ad=0.06p ps=1.0u pd=1.0u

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
XNPQ1 DT CLE NPQ VSS sg13_lv_nmos w=0.2u l=0.13u as=0.06p ad=0.06p ps=1.0u pd=1.0u $ stacked, off while closed
XNPQ2 NPQ CLE LQ VSS sg13_lv_nmos w=0.2u l=0.13u as=0.06p ad=0.06p ps=1.0u pd=1.0u
XPPQ DT CLEN LQ VDD sg13_lv_pmos w=0.3u l=0.5u as=0.09p ad=0.09p ps=1.2u pd=1.2u $ long gate against leakage
XNPQB1 DB CLE NPQB VSS sg13_lv_nmos w=0.2u l=0.13u as=0.06p ad=0.06p ps=1.0u pd=1.0u
XNPQB2 NPQB CLE LQB VSS sg13_lv_nmos w=0.2u l=0.13u as=0.06p ad=0.06p ps=1.0u pd=1.0u
XPPQB DB CLEN LQB VDD sg13_lv_pmos w=0.3u l=0.5u as=0.09p ad=0.09p ps=1.2u pd=1.2u

* storage inverters, sized as the bitcell and switched off while the latch is open
XPL1 LQ LQG PL1 VDD sg13_lv_pmos w=0.8u l=0.5u as=0.24p ad=0.24p ps=2.2u pd=2.2u $ as the bitcell pull-up
XPE1 PL1 CLE VDD VDD sg13_lv_pmos w=1.6u l=0.13u as=0.48p ad=0.48p ps=3.8u pd=3.8u $ short and twice as wide, so the stack keeps most of the current
XNL1 LQ LQG NL1 VSS sg13_lv_nmos w=0.2u l=0.13u as=0.06p ad=0.06p ps=1.0u pd=1.0u $ as the bitcell pull-down
XNE1 NL1 CLEN VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u $ wider than XNL1, on while closed
XPL2 LQB LQBG PL2 VDD sg13_lv_pmos w=0.8u l=0.5u as=0.24p ad=0.24p ps=2.2u pd=2.2u
XPE2 PL2 CLE VDD VDD sg13_lv_pmos w=1.6u l=0.13u as=0.48p ad=0.48p ps=3.8u pd=3.8u
XNL2 LQB LQBG NL2 VSS sg13_lv_nmos w=0.2u l=0.13u as=0.06p ad=0.06p ps=1.0u pd=1.0u
XNE2 NL2 CLEN VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u

* feedback resistors
XRL1 LQB LQG VSS rhigh w=0.5e-6 l=52e-6 $ the first cut's length, longer than the drawn cells' resistors because this latch is not drawn and its gate node carries no wiring
XRL2 LQ LQBG VSS rhigh w=0.5e-6 l=52e-6

* clear, LQB and the gates follow through the feedback
XNCL1 LQ RST NCL VSS sg13_lv_nmos w=0.8u l=0.13u as=0.24p ad=0.24p ps=2.2u pd=2.2u $ pulls LQ below 0.13 V against XPL1 at sf, stacked against leakage
XNCL2 NCL RST VSS VSS sg13_lv_nmos w=0.8u l=0.13u as=0.24p ad=0.24p ps=2.2u pd=2.2u

* outputs from the gate nodes
XPQ Q LQG VDD VDD sg13_lv_pmos w=0.8u l=0.3u as=0.24p ad=0.24p ps=2.2u pd=2.2u $ switch point near mid-rail with the stacked nMOS
XNQ1 Q LQG NQ VSS sg13_lv_nmos w=0.6u l=0.13u as=0.18p ad=0.18p ps=1.8u pd=1.8u $ stacked against leakage
XNQ2 NQ LQG VSS VSS sg13_lv_nmos w=0.6u l=0.13u as=0.18p ad=0.18p ps=1.8u pd=1.8u
XPQN QN LQBG VDD VDD sg13_lv_pmos w=0.8u l=0.3u as=0.24p ad=0.24p ps=2.2u pd=2.2u
XNQN1 QN LQBG NQN VSS sg13_lv_nmos w=0.6u l=0.13u as=0.18p ad=0.18p ps=1.8u pd=1.8u
XNQN2 NQN LQBG VSS VSS sg13_lv_nmos w=0.6u l=0.13u as=0.18p ad=0.18p ps=1.8u pd=1.8u

.ends control_latch
