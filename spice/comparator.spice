* ---------------------------------------------------------------------------
* comparator.spice : StrongARM comparator with built-in threshold
* ---------------------------------------------------------------------------
.subckt comparator inp inn refp refn zero clk q q_b vdd vss

* ---------------------------------------------------------------------------
* Threshold taps
* ---------------------------------------------------------------------------
* Eight equal rppd units from refp to refn put the taps 3/8 and 5/8 of the
* way down, 125 mV apart and centred on the reference midpoint.
xr1 refp r1   vss rppd w=0.5u l=24u b=0
xr2 r1   r2   vss rppd w=0.5u l=24u b=0
xr3 r2   thi  vss rppd w=0.5u l=24u b=0
xr4 thi  r4   vss rppd w=0.5u l=24u b=0
xr5 r4   tlo  vss rppd w=0.5u l=24u b=0
xr6 tlo  r6   vss rppd w=0.5u l=24u b=0
xr7 r6   r7   vss rppd w=0.5u l=24u b=0
xr8 r7   refn vss rppd w=0.5u l=24u b=0

* zero select
* With zero=1 both gates of the reference pair sit on tlo, so the pair
* adds nothing differential and the threshold is 0 V. The switches carry
* no DC current, so their mid-rail resistance does not matter.
xzinv zero_b zero vdd vss sg13g2_inv_1
xsn1 thi zero_b rp vss sg13_lv_nmos l=0.13u w=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsp1 thi zero   rp vdd sg13_lv_pmos l=0.13u w=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsn2 tlo zero   rp vss sg13_lv_nmos l=0.13u w=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsp2 tlo zero_b rp vdd sg13_lv_pmos l=0.13u w=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* tap decoupling
* Strobe kickback on the taps moves the threshold. With 100 fF it was 14 %
* low, so the taps carry about 600 fF each.
xcrp rp  vss cap_cmim w=20u l=20u
xcrn tlo vss cap_cmim w=20u l=20u

* ---------------------------------------------------------------------------
* StrongARM core
* ---------------------------------------------------------------------------
* input pair and reference pair
* The reference pair is the same size as the input pair and drains into the
* opposite side, so the decision is v(inp)-v(inn) against v(rp)-v(tlo).
* 8/0.26 um keeps the 3 sigma offset of both pairs near 20 mV.
xin1 sp inp s vss sg13_lv_nmos l=0.26u w=8u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
xin2 sq inn s vss sg13_lv_nmos l=0.26u w=8u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
xrf1 sq rp  s vss sg13_lv_nmos l=0.26u w=8u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
xrf2 sp tlo s vss sg13_lv_nmos l=0.26u w=8u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u

* tail
xtail s clk vss vss sg13_lv_nmos l=0.13u w=4u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u

* cross-coupled pairs
xna xa xb sp vss sg13_lv_nmos l=0.13u w=2u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
xnb xb xa sq vss sg13_lv_nmos l=0.13u w=2u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
xpa xa xb vdd vdd sg13_lv_pmos l=0.13u w=2u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
xpb xb xa vdd vdd sg13_lv_pmos l=0.13u w=2u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u

* precharge
* The internal nodes sp and sq are reset too, to avoid memory of the last decision.
xra xa clk vdd vdd sg13_lv_pmos l=0.13u w=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrb xb clk vdd vdd sg13_lv_pmos l=0.13u w=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrp sp clk vdd vdd sg13_lv_pmos l=0.13u w=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrq sq clk vdd vdd sg13_lv_pmos l=0.13u w=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ---------------------------------------------------------------------------
* Output latch
* ---------------------------------------------------------------------------
* Inverters isolate the core from the latch, whose input load would
* otherwise depend on the last decision and add hysteresis. Both inverter
* outputs are low during precharge, so the NOR latch holds.
xia na xa vdd vss sg13g2_inv_1
xib nb xb vdd vss sg13g2_inv_1
xla q_b na q   vdd vss sg13g2_nor2_1
xlb q   nb q_b vdd vss sg13g2_nor2_1

* wire estimates to the decode
xcwq  q   vss cparasitic c=5f
xcwqb q_b vss cparasitic c=5f

.ends comparator
