* ---------------------------------------------------------------------------
* phasegen.spice : non-overlapping two-phase clock with early phases
* ---------------------------------------------------------------------------
.subckt phasegen clk ph1 ph1_b ph1e ph1e_b ph2 ph2_b ph2e ph2e_b vdd vss

* clock input
xci  clk_b clk   vdd vss sg13g2_inv_1
xcb  clk_d clk_b vdd vss sg13g2_inv_1

* ---------------------------------------------------------------------------
* Cross-coupled NOR pair
* ---------------------------------------------------------------------------
* Each side waits for the other's buffered output, so the gap covers
* the whole chain and the output drivers.
xn1 set1 clk_b ph2 vdd vss sg13g2_nor2_1
xn2 set2 clk_d ph1 vdd vss sg13g2_nor2_1

* ---------------------------------------------------------------------------
* Delay chains
* ---------------------------------------------------------------------------
* first stage sets the gap, second the early lead of ph1e and ph2e
xd1a early1 set1   vdd vss sg13g2_dlygate4sd3_1
xd1b late1  early1 vdd vss sg13g2_dlygate4sd3_1
xd2a early2 set2   vdd vss sg13g2_dlygate4sd3_1
xd2b late2  early2 vdd vss sg13g2_dlygate4sd3_1

* ---------------------------------------------------------------------------
* Phase gating
* ---------------------------------------------------------------------------
* The early phase is early AND late, so it rises with the late tap and
* falls with the early one. The late phase goes through the same gate.
xg1  m1  late1 late1  vdd vss sg13g2_nand2_1
xg1e m1e late1 early1 vdd vss sg13g2_nand2_1
xg2  m2  late2 late2  vdd vss sg13g2_nand2_1
xg2e m2e late2 early2 vdd vss sg13g2_nand2_1

* ---------------------------------------------------------------------------
* Output drivers
* ---------------------------------------------------------------------------
* The complement lags its phase by one small inverter.
xo1   ph1    m1   vdd vss sg13g2_inv_4
xc1   k1     m1   vdd vss sg13g2_inv_1
xo1b  ph1_b  k1   vdd vss sg13g2_inv_4
xo1e  ph1e   m1e  vdd vss sg13g2_inv_4
xc1e  k1e    m1e  vdd vss sg13g2_inv_1
xo1eb ph1e_b k1e  vdd vss sg13g2_inv_4
xo2   ph2    m2   vdd vss sg13g2_inv_4
xc2   k2     m2   vdd vss sg13g2_inv_1
xo2b  ph2_b  k2   vdd vss sg13g2_inv_4
xo2e  ph2e   m2e  vdd vss sg13g2_inv_4
xc2e  k2e    m2e  vdd vss sg13g2_inv_1
xo2eb ph2e_b k2e  vdd vss sg13g2_inv_4

* wire estimates, phase lines to the decode
xw1   ph1    vss cparasitic c=10f
xw1b  ph1_b  vss cparasitic c=10f
xw1e  ph1e   vss cparasitic c=10f
xw1eb ph1e_b vss cparasitic c=10f
xw2   ph2    vss cparasitic c=10f
xw2b  ph2_b  vss cparasitic c=10f
xw2e  ph2e   vss cparasitic c=10f
xw2eb ph2e_b vss cparasitic c=10f

.ends phasegen
