* sense amplifier hold fixture
Vdd vdd 0 {vdd}
Xsense bl blb sae iso q vdd 0 sense_amp

* output loaded by a register with its clock low
Xload qload qnload 0 q vdd vdd 0 sg13g2_dfrbp_1
