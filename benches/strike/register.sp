* control register hold fixture
Vdd vdd 0 {vdd}
Xff q clk d reset_b vdd 0 sg13g2_dfrbpq_1
