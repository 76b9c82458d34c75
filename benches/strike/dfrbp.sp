* kit flip-flop hold fixture
Vdd vdd 0 {vdd}
Xff q qn clk d reset_b vdd 0 sg13g2_dfrbp_1
