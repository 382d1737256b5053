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
* bias
* ---------------------------------------------------------------------------
xbias  fast_a fast_b vcmi vocm vbp vbpc vbnc vbn vdd vss bias

* ---------------------------------------------------------------------------
* phases and switch decode
* ---------------------------------------------------------------------------
xphase clk ph1 ph1_b ph1e ph1e_b ph2 ph2_b ph2e ph2e_b vdd vss phasegen
xdec   clk ph1 ph1e ph2 ph2e amp_a track unity zthr ch cl
+ topcm_a topamp_a c1o_a c1o_a_b c2o_a c2o_a_b vin_a vin_a_b g2_a
+ h1_a h1_a_b h0_a h0_a_b l1_a l1_a_b l0_a l0_a_b
+ topcm_b topamp_b c2o_b c2o_b_b g2_b
+ h1_b h1_b_b h0_b h0_b_b l1_b l1_b_b l0_b l0_b_b zero vdd vss decode

* ---------------------------------------------------------------------------
* residue amplifier
* ---------------------------------------------------------------------------
xcore  outp outn vinp vinn vrefp vrefn vcmi vocm vbp vbpc vbnc vbn
+ ph1 ph1_b ph2 ph2_b
+ topcm_a topamp_a c1o_a c1o_a_b c2o_a c2o_a_b vin_a vin_a_b g2_a
+ h1_a h1_a_b h0_a h0_a_b l1_a l1_a_b l0_a l0_a_b
+ topcm_b topamp_b c2o_b c2o_b_b g2_b
+ h1_b h1_b_b h0_b h0_b_b l1_b l1_b_b l0_b l0_b_b
+ trim0_i trim1_i trim2_i trim3_i trim0_b trim1_b trim2_b trim3_b vdd vss mdac_core

* ---------------------------------------------------------------------------
* comparators at +VREF/4 and -VREF/4
* ---------------------------------------------------------------------------
xchi   outp outn vrefp vrefn zero ph2 ch ch_b vdd vss comparator
xclo   outp outn vrefn vrefp vss  ph2 cl cl_b vdd vss comparator

* ---------------------------------------------------------------------------
* reference decoupling, 2 pF each
* ---------------------------------------------------------------------------
xdrp   vrefp vss cap_cmim w=36.45u l=36.45u
xdrn   vrefn vss cap_cmim w=36.45u l=36.45u
xdcm   vcm   vss cap_cmim w=36.45u l=36.45u

.ends hawca
