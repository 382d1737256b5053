* ---------------------------------------------------------------------------
* decode.spice : role latches, decision latches and switch drivers
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* Static latch, transparent while en is high
* ---------------------------------------------------------------------------
* Ten devices against the eighteen of the kit's latch. Its input is always a
* gate output or a buffered pin, so it needs no input inverter, and the
* enables come already in both polarities.
.subckt decode_latch q q_b d en en_b vdd vss

* pass gate
xpn  x   en   d    vss sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.2516p ad=0.2516p ps=2.16u pd=2.16u
xpp  x   en_b d    vdd sg13_lv_pmos w=1u    l=0.13u ng=1 as=0.34p   ad=0.34p   ps=2.68u pd=2.68u

* forward inverter
xfn  q_b x    vss  vss sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.2516p ad=0.2516p ps=2.16u pd=2.16u
xfp  q_b x    vdd  vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 as=0.3808p ad=0.3808p ps=2.92u pd=2.92u

* keeper, a clocked inverter that is off while the pass gate is open
xkn1 x   en_b kn   vss sg13_lv_nmos w=0.42u l=0.13u ng=1 as=0.1428p ad=0.1428p ps=1.52u pd=1.52u
xkn2 kn  q_b  vss  vss sg13_lv_nmos w=0.42u l=0.13u ng=1 as=0.1428p ad=0.1428p ps=1.52u pd=1.52u
xkp1 x   en   kp   vdd sg13_lv_pmos w=0.42u l=0.13u ng=1 as=0.1428p ad=0.1428p ps=1.52u pd=1.52u
xkp2 kp  q_b  vdd  vdd sg13_lv_pmos w=0.42u l=0.13u ng=1 as=0.1428p ad=0.1428p ps=1.52u pd=1.52u

* output
xon  q   q_b  vss  vss sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.2516p ad=0.2516p ps=2.16u pd=2.16u
xop  q   q_b  vdd  vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 as=0.3808p ad=0.3808p ps=2.92u pd=2.92u

.ends decode_latch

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
* these products and has no latch of its own. The sequencer never puts
* pair B in the unity hold, so that product is not formed.
xpau d_au   amp_a unity  vdd vss sg13g2_and2_1
xpga d_g2a  unity amp_a  vdd vss sg13g2_nor2b_1
xpgb d_g2b  amp_a unity  vdd vss sg13g2_nor2_1
xpsa d_sa   amp_a track  vdd vss sg13g2_nor2_1

xla  ra   ra_b   amp_a gap21 gap21_b vdd vss decode_latch
xlt  rt   rt_b   track gap21 gap21_b vdd vss decode_latch
xlz  rz   rz_b   zthr  gap21 gap21_b vdd vss decode_latch
xlau rau  rau_b  d_au  gap21 gap21_b vdd vss decode_latch
xlga rg2a rg2a_b d_g2a gap21 gap21_b vdd vss decode_latch
xlgb rg2b rg2b_b d_g2b gap21 gap21_b vdd vss decode_latch
xlsa rsa  rsa_b  d_sa  gap21 gap21_b vdd vss decode_latch

* ---------------------------------------------------------------------------
* Decision latches, one pair of bits per capacitor pair
* ---------------------------------------------------------------------------
* A changes only in the gap, while ph2 is low, so the gates cannot glitch.
xena gate_a_b ph2 ra_b   vdd vss sg13g2_nand2_1
xia  gate_a   gate_a_b   vdd vss sg13g2_inv_1
xenb gate_b_b ph2 ra     vdd vss sg13g2_nand2_1
xib  gate_b   gate_b_b   vdd vss sg13g2_inv_1
xlha ha ha_b ch gate_a gate_a_b vdd vss decode_latch
xlla la la_b cl gate_a gate_a_b vdd vss decode_latch
xlhb hb hb_b ch gate_b gate_b_b vdd vss decode_latch
xllb lb lb_b cl gate_b gate_b_b vdd vss decode_latch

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
xh0a  n_h0_a      ha_b rg2a        vdd vss sg13g2_nand2_1
xl1a  n_l1_a      rg2a la          vdd vss sg13g2_nand2_1
xl0a  n_l0_a      la_b rg2a        vdd vss sg13g2_nand2_1
xvia  n_vin_a     ph1  ph2  rt     vdd vss sg13g2_o21ai_1

* pair B
xtcb  n_topcm_b   ra   ph1e        vdd vss sg13g2_nand2_1
xtab  n_topamp_b  ra   gap21       vdd vss sg13g2_or2_1
xc2b  n_c2o_b     ra   ph1         vdd vss sg13g2_nand2_1
xg2b  n_g2_b      rg2b             vdd vss sg13g2_inv_1
xh1b  n_h1_b      rg2b hb          vdd vss sg13g2_nand2_1
xh0b  n_h0_b      hb_b rg2b        vdd vss sg13g2_nand2_1
xl1b  n_l1_b      rg2b lb          vdd vss sg13g2_nand2_1
xl0b  n_l0_b      lb_b rg2b        vdd vss sg13g2_nand2_1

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
