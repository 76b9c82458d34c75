* DAWRA bitline precharge

.subckt precharge BL BLB PCH_N VDD

* pull both bitlines to VDD
XPBL BL PCH_N VDD VDD sg13_lv_pmos w=1.0u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u $ restores a fully written bitline within 50 mV in 5 ns at ss
XPBLB BLB PCH_N VDD VDD sg13_lv_pmos w=1.0u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u $ as XPBL

* equalise
XPEQ BL PCH_N BLB VDD sg13_lv_pmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u $ removes the last few mV of split before a read

.ends precharge
