* bitcell hold fixture
Vdd vdd 0 {vdd}
Xcell bl blb wl vdd vdd 0 bitcell
