* ---------------------------------------------------------------------------
* decode.spice : role latches, decision latches and switch drivers
* ---------------------------------------------------------------------------
.subckt decode clk ph1 ph1e ph2 ph2e amp_a track unity zthr ch cl
+ topcm_a topamp_a c1o_a c1o_a_b c2o_a c2o_a_b vin_a vin_a_b g2_a
+ h1_a h1_a_b h0_a h0_a_b l1_a l1_a_b l0_a l0_a_b
+ topcm_b topamp_b c2o_b c2o_b_b g2_b
+ h1_b h1_b_b h0_b h0_b_b l1_b l1_b_b l0_b l0_b_b zero vdd vss

* ---------------------------------------------------------------------------
* Gap after CLK rises
* ---------------------------------------------------------------------------
xck   clk_b   clk          vdd vss sg13g2_inv_1
xgap  gap21   clk_b ph1 ph2 vdd vss sg13g2_nor3_1
xgapb gap21_b gap21        vdd vss sg13g2_inv_1

* ---------------------------------------------------------------------------
* Role latches
* ---------------------------------------------------------------------------
* The products of two roles are formed ahead of the latches and latched
* themselves. Each then changes at most once per gap, so AND terms of two
* role bits cannot glitch while the latches open. U is only used inside
* these products and has no latch of its own.
xpau d_au   amp_a unity  vdd vss sg13g2_and2_1
xpbu d_bu   amp_a unity  vdd vss sg13g2_nor2b_1
xpga d_g2a  unity amp_a  vdd vss sg13g2_nor2b_1
xpgb d_g2b  amp_a unity  vdd vss sg13g2_nor2_1
xpsa d_sa   amp_a track  vdd vss sg13g2_nor2_1

xla  ra    amp_a gap21 vdd vss sg13g2_dlhq_1
xlt  rt    track gap21 vdd vss sg13g2_dlhq_1
xlz  rz    zthr  gap21 vdd vss sg13g2_dlhq_1
xlau rau   d_au  gap21 vdd vss sg13g2_dlhq_1
xlbu rbu   d_bu  gap21 vdd vss sg13g2_dlhq_1
xlga rg2a  d_g2a gap21 vdd vss sg13g2_dlhq_1
xlgb rg2b  d_g2b gap21 vdd vss sg13g2_dlhq_1
xlsa rsa   d_sa  gap21 vdd vss sg13g2_dlhq_1

xrab ra_b  ra vdd vss sg13g2_inv_1

* ---------------------------------------------------------------------------
* Decision latches, one pair of bits per capacitor pair
* ---------------------------------------------------------------------------
* A changes only in the gap, while ph2 is low, so the gates cannot glitch.
xena gate_a ph2 ra_b vdd vss sg13g2_and2_1
xenb gate_b ph2 ra   vdd vss sg13g2_and2_1
xlha ha ch gate_a vdd vss sg13g2_dlhq_1
xlla la cl gate_a vdd vss sg13g2_dlhq_1
xlhb hb ch gate_b vdd vss sg13g2_dlhq_1
xllb lb cl gate_b vdd vss sg13g2_dlhq_1

* ---------------------------------------------------------------------------
* Switch logic, every node below is the complement of its output
* ---------------------------------------------------------------------------
* pair A
xsat  samp_t   rsa  rt     vdd vss sg13g2_or2_1
xtca  n_topcm_a   ph1e samp_t rt ph2e vdd vss sg13g2_a22oi_1
xtaa  n_topamp_a  ra   gap21_b     vdd vss sg13g2_nand2_1
xc2a  n_c2o_a     rsa  ph1  rau    vdd vss sg13g2_a21oi_1
xg2a  n_g2_a      rg2a             vdd vss sg13g2_inv_1
xh1a  n_h1_a      rg2a ha          vdd vss sg13g2_nand2_1
xh0a  n_h0_a      ha   rg2a        vdd vss sg13g2_nand2b_1
xl1a  n_l1_a      rg2a la          vdd vss sg13g2_nand2_1
xl0a  n_l0_a      la   rg2a        vdd vss sg13g2_nand2b_1
xvia  n_vin_a     ph1  ph2  rt     vdd vss sg13g2_o21ai_1

* pair B
xtcb  n_topcm_b   ra   ph1e        vdd vss sg13g2_nand2_1
xtab  n_topamp_b  ra   gap21       vdd vss sg13g2_or2_1
xc2b  n_c2o_b     ra   ph1  rbu    vdd vss sg13g2_a21oi_1
xg2b  n_g2_b      rg2b             vdd vss sg13g2_inv_1
xh1b  n_h1_b      rg2b hb          vdd vss sg13g2_nand2_1
xh0b  n_h0_b      hb   rg2b        vdd vss sg13g2_nand2b_1
xl1b  n_l1_b      rg2b lb          vdd vss sg13g2_nand2_1
xl0b  n_l0_b      lb   rg2b        vdd vss sg13g2_nand2b_1

* zero threshold
xzr   n_zero      rz               vdd vss sg13g2_inv_1

* ---------------------------------------------------------------------------
* Drivers
* ---------------------------------------------------------------------------
* inv_4 gives about 0.3 ns edges at slow into 100 fF. A complement comes
* from a small inverter in front of its own inv_4, so it lags by one stage.
* c1o_a is high when T is low, so T itself serves as its complement node.
xdtca topcm_a  n_topcm_a  vdd vss sg13g2_inv_4
xdtaa topamp_a n_topamp_a vdd vss sg13g2_inv_4
xdg2a g2_a     n_g2_a     vdd vss sg13g2_inv_4
xdtcb topcm_b  n_topcm_b  vdd vss sg13g2_inv_4
xdtab topamp_b n_topamp_b vdd vss sg13g2_inv_4
xdg2b g2_b     n_g2_b     vdd vss sg13g2_inv_4
xdzr  zero     n_zero     vdd vss sg13g2_inv_2

xdc1a c1o_a    rt         vdd vss sg13g2_inv_4
xkc1a p_c1o_a  rt         vdd vss sg13g2_inv_1
xbc1a c1o_a_b  p_c1o_a    vdd vss sg13g2_inv_4

xdc2a c2o_a    n_c2o_a    vdd vss sg13g2_inv_4
xkc2a p_c2o_a  n_c2o_a    vdd vss sg13g2_inv_1
xbc2a c2o_a_b  p_c2o_a    vdd vss sg13g2_inv_4

xdvia vin_a    n_vin_a    vdd vss sg13g2_inv_4
xkvia p_vin_a  n_vin_a    vdd vss sg13g2_inv_1
xbvia vin_a_b  p_vin_a    vdd vss sg13g2_inv_4

xdh1a h1_a     n_h1_a     vdd vss sg13g2_inv_4
xkh1a p_h1_a   n_h1_a     vdd vss sg13g2_inv_1
xbh1a h1_a_b   p_h1_a     vdd vss sg13g2_inv_4

xdh0a h0_a     n_h0_a     vdd vss sg13g2_inv_4
xkh0a p_h0_a   n_h0_a     vdd vss sg13g2_inv_1
xbh0a h0_a_b   p_h0_a     vdd vss sg13g2_inv_4

xdl1a l1_a     n_l1_a     vdd vss sg13g2_inv_4
xkl1a p_l1_a   n_l1_a     vdd vss sg13g2_inv_1
xbl1a l1_a_b   p_l1_a     vdd vss sg13g2_inv_4

xdl0a l0_a     n_l0_a     vdd vss sg13g2_inv_4
xkl0a p_l0_a   n_l0_a     vdd vss sg13g2_inv_1
xbl0a l0_a_b   p_l0_a     vdd vss sg13g2_inv_4

xdc2b c2o_b    n_c2o_b    vdd vss sg13g2_inv_4
xkc2b p_c2o_b  n_c2o_b    vdd vss sg13g2_inv_1
xbc2b c2o_b_b  p_c2o_b    vdd vss sg13g2_inv_4

xdh1b h1_b     n_h1_b     vdd vss sg13g2_inv_4
xkh1b p_h1_b   n_h1_b     vdd vss sg13g2_inv_1
xbh1b h1_b_b   p_h1_b     vdd vss sg13g2_inv_4

xdh0b h0_b     n_h0_b     vdd vss sg13g2_inv_4
xkh0b p_h0_b   n_h0_b     vdd vss sg13g2_inv_1
xbh0b h0_b_b   p_h0_b     vdd vss sg13g2_inv_4

xdl1b l1_b     n_l1_b     vdd vss sg13g2_inv_4
xkl1b p_l1_b   n_l1_b     vdd vss sg13g2_inv_1
xbl1b l1_b_b   p_l1_b     vdd vss sg13g2_inv_4

xdl0b l0_b     n_l0_b     vdd vss sg13g2_inv_4
xkl0b p_l0_b   n_l0_b     vdd vss sg13g2_inv_1
xbl0b l0_b_b   p_l0_b     vdd vss sg13g2_inv_4

.ends decode
