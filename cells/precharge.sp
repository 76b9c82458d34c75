* DAWRA bitline precharge

.subckt precharge BL BLB PCH_N VDD

* pull both bitlines to VDD
XPBL BL PCH_N VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.18p ad=0.18p ps=1.8u pd=1.8u $ restores a written bitline within 50 mV in about 2 ns at ss
XPBLB BLB PCH_N VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.18p ad=0.18p ps=1.8u pd=1.8u $ as XPBL

* equalise
XPEQ BL PCH_N BLB VDD sg13_lv_pmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u $ removes the last few mV of split before a read

.ends precharge
