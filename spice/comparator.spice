* ---------------------------------------------------------------------------
* comparator.spice : two-stage comparator with built-in threshold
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
* With zero=1 both reference followers sit on tlo, so the reference pair
* adds nothing differential and the threshold is 0 V. The switches carry
* no DC current, so their mid-rail resistance does not matter.
xzinv zero_b zero vdd vss sg13g2_inv_1
xsn1 thi zero_b rp vss sg13_lv_nmos l=0.13u w=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsp1 thi zero   rp vdd sg13_lv_pmos l=0.13u w=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsn2 tlo zero   rp vss sg13_lv_nmos l=0.13u w=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsp2 tlo zero_b rp vdd sg13_lv_pmos l=0.13u w=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* tap decoupling
xcrp rp  vss cap_cmim w=20u l=20u
xcrn tlo vss cap_cmim w=20u l=20u

* ---------------------------------------------------------------------------
* Bias
* ---------------------------------------------------------------------------
* The bias runs all the time and sets the static current, about 1.5 uA at
* typ, so it is kept small for the 0.005 mW budget of low-power mode.
* A long PMOS with its gate on vss sets 0.13 uA at typ, 0.1 to 0.2 uA over
* the corners.
xpb0 bn  vss vdd vdd sg13_lv_pmos l=80u  w=0.3u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnb0 bn  bn  vss vss sg13_lv_nmos l=1u   w=1u   ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnbt bp  bn  vss vss sg13_lv_nmos l=1u   w=2u   ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* one narrow finger, about 1/200 of each tail
xpbt bp  bp  vdd vdd sg13_lv_pmos l=0.26u w=0.3u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* Each strobe kicks bp up by about 40 mV through the tails, even with
* 600 fF on it. The kick is common to both tails, so it slows the decision
* but does not move the threshold.
xcpb bp  vdd cap_cmim w=20u l=20u

* ---------------------------------------------------------------------------
* Level shift
* ---------------------------------------------------------------------------
* NMOS followers move the signal and the two taps down by one Vgs, into the
* range of the PMOS pairs (about 0.1 to 0.4 V at slow_cold). Only their
* gates load the OTA outputs. The signal and reference followers are
* identical, so that their gain (about 0.85, from the body effect) is the
* same on both sides and strobe kickback settles alike.
xfs1 vdd inp fp  vss sg13_lv_nmos l=0.26u w=8u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
xfs2 vdd inn fn  vss sg13_lv_nmos l=0.26u w=8u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
xfr1 vdd rp  frp vss sg13_lv_nmos l=0.26u w=8u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
xfr2 vdd tlo frn vss sg13_lv_nmos l=0.26u w=8u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
* 0.24 uA each at typ: a follower output falls at about 10 mV/ns after a
* full-scale residue step and still settles within a fast ph1
xks1 fp  bn vss vss sg13_lv_nmos l=1u w=1.5u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xks2 fn  bn vss vss sg13_lv_nmos l=1u w=1.5u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xkr1 frp bn vss vss sg13_lv_nmos l=1u w=1.5u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xkr2 frn bn vss vss sg13_lv_nmos l=1u w=1.5u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u

* ---------------------------------------------------------------------------
* First stage
* ---------------------------------------------------------------------------
xck clkb clk vdd vss sg13g2_inv_1

* tails
* The signal pair and the reference pair each have their own clocked
* current source. The currents then do not depend on the common mode of the
* gates, which is what moved the threshold of the single-tail StrongARM.
* The switch sits on the supply side: below the source its drain would
* precharge to VDD and dump a charge into each pair that follows the pair's
* own common mode.
xsw1 c1x clkb vdd vdd sg13_lv_pmos l=0.13u w=8u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
xsw2 c2x clkb vdd vdd sg13_lv_pmos l=0.13u w=8u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
* about 15 uA at slow_cold, for a decision in 1.6 ns
xtl1 c1  bp  c1x vdd sg13_lv_pmos l=0.26u w=64u ng=8 as=14.6p ad=12.2p ps=83.6u pd=67u
xtl2 c2  bp  c2x vdd sg13_lv_pmos l=0.26u w=64u ng=8 as=14.6p ad=12.2p ps=83.6u pd=67u

* pairs
* The decision is v(fp)-v(fn) against v(frp)-v(frn). 8/0.26 um keeps each
* pair in moderate inversion, where 110 mV at the gates does not yet steer
* the whole tail current.
xin1 da  fn  c1 vdd sg13_lv_pmos l=0.26u w=8u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
xin2 db  fp  c1 vdd sg13_lv_pmos l=0.26u w=8u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
xrf1 da  frp c2 vdd sg13_lv_pmos l=0.26u w=8u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
xrf2 db  frn c2 vdd sg13_lv_pmos l=0.26u w=8u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u

* reset
xrda da  clkb vss vss sg13_lv_nmos l=0.13u w=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrdb db  clkb vss vss sg13_lv_nmos l=0.13u w=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ---------------------------------------------------------------------------
* Second stage
* ---------------------------------------------------------------------------
* A StrongARM on da and db decides once they pass its Vth, after the first
* stage has built up its gain. A latch driven directly by the first stage,
* with da and db on its pull-up gates, decided on its own coupling and gave
* erratic decisions within 6 mV of the threshold.
xln1 sp  da  s  vss sg13_lv_nmos l=0.26u w=4u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xln2 sq  db  s  vss sg13_lv_nmos l=0.26u w=4u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xtail s  clk vss vss sg13_lv_nmos l=0.13u w=2u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u

* cross-coupled pairs
xna xa xb sp  vss sg13_lv_nmos l=0.13u w=2u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
xnb xb xa sq  vss sg13_lv_nmos l=0.13u w=2u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
xpa xa xb vdd vdd sg13_lv_pmos l=0.13u w=2u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
xpb xb xa vdd vdd sg13_lv_pmos l=0.13u w=2u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u

* precharge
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
