* ---------------------------------------------------------------------------
* mdac_core.spice : residue amplifier with two swapping capacitor pairs
* ---------------------------------------------------------------------------
* The p-side summing node goes to the OTA's inverting input (inn), since the
* p-side capacitors flip onto outp. Pair B never tracks the input, so its C1
* is wired straight to the outputs. A plain gate there was 7.6 to 28 kOhm at
* slow_cold, a pole near 10 MHz in the feedback factor. Its C1 and input
* switches stay in place, off and with both sides on the output, so that
* both pairs load the outputs alike.

.subckt mdac_core outp outn vinp vinn vrefp vrefn vcmi vocm vbp vbpc vbnc vbn
+ ph1 ph1_b ph2 ph2_b
+ topcm_a topamp_a c1o_a c1o_a_b c2o_a c2o_a_b vin_a vin_a_b g2_a
+ h1_a h1_a_b h0_a h0_a_b l1_a l1_a_b l0_a l0_a_b
+ topcm_b topamp_b c2o_b c2o_b_b g2_b
+ h1_b h1_b_b h0_b h0_b_b l1_b l1_b_b l0_b l0_b_b
+ trim0 trim1 trim2 trim3 trim0_b trim1_b trim2_b trim3_b vdd vss

* ---------------------------------------------------------------------------
* amplifier
* ---------------------------------------------------------------------------
xota   xn xp outp outn cmc vbp vbpc vbnc vdd vss ota
xcmfb  outp outn cmc vocm vbn ph1 ph1_b ph2 ph2_b vdd vss cmfb
xcwop  outp vss cparasitic c=50f
xcwon  outn vss cparasitic c=50f
xcwxp  xp   vss cparasitic c=15f
xcwxn  xn   vss cparasitic c=15f

* ---------------------------------------------------------------------------
* bootstrap drivers
* ---------------------------------------------------------------------------
xbc1ap c1o_a c1o_a_b outp c1g_ap vdd vss bootswitch
xbc1an c1o_a c1o_a_b outn c1g_an vdd vss bootswitch
xbc2ap c2o_a c2o_a_b outp c2g_ap vdd vss bootswitch
xbc2an c2o_a c2o_a_b outn c2g_an vdd vss bootswitch
xbvinp vin_a vin_a_b vinp ving_ap vdd vss bootswitch
xbvinn vin_a vin_a_b vinn ving_an vdd vss bootswitch
xbc2bp c2o_b c2o_b_b outp c2g_bp vdd vss bootswitch
xbc2bn c2o_b c2o_b_b outn c2g_bn vdd vss bootswitch

* ---------------------------------------------------------------------------
* pair A
* ---------------------------------------------------------------------------
xpa xp xn outp outn b1p_a b1n_a vinp vinn vrefp vrefn vcmi
+ topcm_a topamp_a c1g_ap c1g_an c1o_a_b c2g_ap c2g_an c2o_a_b ving_ap ving_an vin_a_b
+ g2_a h1_a h1_a_b h0_a h0_a_b l1_a l1_a_b l0_a l0_a_b
+ trim0 trim1 trim2 trim3 trim0_b trim1_b trim2_b trim3_b vdd vss mdac_pair

* ---------------------------------------------------------------------------
* pair B
* ---------------------------------------------------------------------------
xpb xp xn outp outn outp outn outp outn vrefp vrefn vcmi
+ topcm_b topamp_b vss vss vdd c2g_bp c2g_bn c2o_b_b vss vss vdd
+ g2_b h1_b h1_b_b h0_b h0_b_b l1_b l1_b_b l0_b l0_b_b
+ trim0 trim1 trim2 trim3 trim0_b trim1_b trim2_b trim3_b vdd vss mdac_pair

.ends mdac_core
