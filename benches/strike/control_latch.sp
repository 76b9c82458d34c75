* control latch hold fixture
Vdd vdd 0 {vdd}
Xlatch d cle rst_n q qn vdd 0 control_latch

* output wires
XWQ q 0 cparasitic c=40f
XWQN qn 0 cparasitic c=40f
