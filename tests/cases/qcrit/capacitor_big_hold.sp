* bare capacitor fixture, twice the capacitance
Vdd vdd 0 {vdd}
Xcap n 0 capbig
