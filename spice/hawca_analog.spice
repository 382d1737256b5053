* ---------------------------------------------------------------------------
* hawca_analog.spice : bias, phases, decode, core and comparators
* ---------------------------------------------------------------------------
* The comparator outputs (qh, ql) and the decisions taken by the decode
* (ch, cl) are separate pins. The macro joins them, and the core benches
* drive the decisions from their own sources.

.subckt hawca_analog clk amp_a track unity zthr fast fast_b vinp vinn vrefp vrefn
+ trim0 trim1 trim2 trim3 trim0_b trim1_b trim2_b trim3_b outp outn qh ql ch cl vdd vss

* ---------------------------------------------------------------------------
* bias
* ---------------------------------------------------------------------------
xbias  fast fast_b vcmi vocm vbp vbpc vbnc vbn vdd vss bias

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
+ trim0 trim1 trim2 trim3 trim0_b trim1_b trim2_b trim3_b vdd vss mdac_core

* ---------------------------------------------------------------------------
* comparators at +VREF/4 and -VREF/4
* ---------------------------------------------------------------------------
xchi   outp outn vrefp vrefn zero ph2 qh qh_b vdd vss comparator
xclo   outp outn vrefn vrefp vss  ph2 ql ql_b vdd vss comparator

* ---------------------------------------------------------------------------
* reference decoupling, 2 pF each
* ---------------------------------------------------------------------------
xdrp   vrefp vss cap_cmim w=36.45u l=36.45u
xdrn   vrefn vss cap_cmim w=36.45u l=36.45u

.ends hawca_analog
