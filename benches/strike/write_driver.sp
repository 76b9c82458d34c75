* write driver hold fixture
Vdd vdd 0 {vdd}
Xdriver d dle wen bl blb vdd 0 write_driver
