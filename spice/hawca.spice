* ---------------------------------------------------------------------------
* hawca.spice : 8-bit cyclic ADC macro, top level
* ---------------------------------------------------------------------------
* The sequencer is not defined here: a testbench includes either its
* co-simulated RTL (rtl/sequencer_cosim.spice) or its synthesised kit cells.

.subckt hawca vdd vss vinp vinn vrefp vrefn vcm clk rst_n fast
+ trim0 trim1 trim2 trim3
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 eoc

* ---------------------------------------------------------------------------
* sequencer
* ---------------------------------------------------------------------------
xseq clk rst_n fast ch cl amp_a track unity zthr fast_bias
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 eoc vdd vss sequencer

* ---------------------------------------------------------------------------
* static inputs
* ---------------------------------------------------------------------------
xift   fast_b fast_bias vdd vss sg13g2_inv_1
xiff   fast_a fast_b    vdd vss sg13g2_inv_1
xit0   trim0_b trim0 vdd vss sg13g2_inv_1
xit1   trim1_b trim1 vdd vss sg13g2_inv_1
xit2   trim2_b trim2 vdd vss sg13g2_inv_1
xit3   trim3_b trim3 vdd vss sg13g2_inv_1
xbt0   trim0_i trim0_b vdd vss sg13g2_inv_1
xbt1   trim1_i trim1_b vdd vss sg13g2_inv_1
xbt2   trim2_i trim2_b vdd vss sg13g2_inv_1
xbt3   trim3_i trim3_b vdd vss sg13g2_inv_1

* ---------------------------------------------------------------------------
* conversion path and VCM decoupling
* ---------------------------------------------------------------------------
xana   clk amp_a track unity zthr fast_a fast_b vinp vinn vrefp vrefn
+ trim0_i trim1_i trim2_i trim3_i trim0_b trim1_b trim2_b trim3_b outp outn ch cl ch cl vdd vss hawca_analog
xdcm   vcm   vss cap_cmim w=36.45u l=36.45u

.ends hawca
