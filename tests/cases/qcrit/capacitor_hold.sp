* bare capacitor fixture
Vdd vdd 0 {vdd}
Xcap n 0 capnode
