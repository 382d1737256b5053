bootswitch_r : bootstrapped tgate on-resistance, droop and device stress
* ---------------------------------------------------------------------------
* bootswitch_r.sp : bootswitch driving four tgates at three signal levels
* ---------------------------------------------------------------------------

vsup vdd 0 dc {vdd}

* enable held for 8 us as in low-power mode
ven  enr  0 pulse(0 {vdd} 200n 100p 100p 8u 20u)
venb enbr 0 pulse({vdd} 0 200n 100p 100p 8u 20u)
ren  enr  en   200
renb enbr en_b 200

* signal levels from an OTA-like source
vs1 s1r 0 dc 0.35
vs2 s2r 0 dc 0.60
vs3 s3r 0 dc 0.85
rs1 s1r sig1 100
rs2 s2r sig2 100
rs3 s3r sig3 100
cs1 sig1 0 1p
cs2 sig2 0 1p
cs3 sig3 0 1p

* level 1
xb1  en en_b sig1 gate1 vdd 0 bootswitch
xt1a sig1 b1a gate1 0 vdd 0 tgate
xt1b sig1 b1b gate1 0 vdd 0 tgate
xt1c sig1 b1c gate1 0 vdd 0 tgate
xt1d sig1 b1d gate1 0 vdd 0 tgate
c1a b1a 0 1p
c1b b1b 0 1p
c1c b1c 0 0.5p
c1d b1d 0 0.5p
i1 0 b1a dc 10u

* level 2
xb2  en en_b sig2 gate2 vdd 0 bootswitch
xt2a sig2 b2a gate2 0 vdd 0 tgate
xt2b sig2 b2b gate2 0 vdd 0 tgate
xt2c sig2 b2c gate2 0 vdd 0 tgate
xt2d sig2 b2d gate2 0 vdd 0 tgate
c2a b2a 0 1p
c2b b2b 0 1p
c2c b2c 0 0.5p
c2d b2d 0 0.5p
i2 0 b2a dc 10u

* level 3
xb3  en en_b sig3 gate3 vdd 0 bootswitch
xt3a sig3 b3a gate3 0 vdd 0 tgate
xt3b sig3 b3b gate3 0 vdd 0 tgate
xt3c sig3 b3c gate3 0 vdd 0 tgate
xt3d sig3 b3d gate3 0 vdd 0 tgate
c3a b3a 0 1p
c3b b3b 0 1p
c3c b3c 0 0.5p
c3d b3d 0 0.5p
i3 0 b3a dc 10u

* device stress probe
* Largest gate-source, gate-drain, drain-source or capacitor voltage over
* every device of one bootswitch and its tgates.
.subckt stress g s b ct cb pg md e eb hb vd out
* boot capacitor, xch, xbot
b1 m1 0 v=max(max(abs(v(ct)-v(cb)), abs(v(vd)-v(g))), max(abs(v(g)-v(ct)), abs(v(vd)-v(ct))))
b2 m2 0 v=max(abs(v(cb)-v(hb)), max(abs(v(cb)), abs(v(hb))))
* xtop, xsig
b3 m3 0 v=max(max(abs(v(g)-v(pg)), abs(v(pg)-v(ct))), max(abs(v(cb)-v(g)), abs(v(g)-v(s))))
b4 m4 0 v=abs(v(cb)-v(s))
* xpu, xkick, xfollow
b5 m5 0 v=max(max(abs(v(pg)-v(vd)), abs(v(vd)-v(e))), max(abs(v(pg)-v(e)), abs(v(e)-v(cb))))
b6 m6 0 v=abs(v(pg)-v(cb))
* xcasc, xoff, xhold
b7 m7 0 v=max(max(abs(v(vd)-v(md)), abs(v(g)-v(md))), max(abs(v(md)-v(eb)), abs(v(md))))
b8 m8 0 v=abs(v(eb)-v(vd))
* tgate NMOS and PMOS
b9 m9 0 v=max(max(abs(v(s)-v(b)), abs(v(g)-v(b))), max(abs(v(s)), abs(v(b))))
* largest of all
bmax out 0 v=max(max(max(v(m1), v(m2)), max(v(m3), v(m4))), max(max(v(m5), v(m6)), max(max(v(m7), v(m8)), v(m9))))
.ends stress

xp1 gate1 sig1 b1a xb1.ctop xb1.cbot xb1.pg xb1.mid en en_b xb1.hold_b vdd vp1 stress
xp2 gate2 sig2 b2a xb2.ctop xb2.cbot xb2.pg xb2.mid en en_b xb2.hold_b vdd vp2 stress
xp3 gate3 sig3 b3a xb3.ctop xb3.cbot xb3.pg xb3.mid en en_b xb3.hold_b vdd vp3 stress

.tran 0.1n 8.4u 0 5n

.control
set noaskquit
run

* on-resistance halfway through the hold
let r1 = (v(b1a) - v(sig1)) / 10u
let r2 = (v(b2a) - v(sig2)) / 10u
let r3 = (v(b3a) - v(sig3)) / 10u
meas tran r035_ohm find r1 at=4u
meas tran r060_ohm find r2 at=4u
meas tran r085_ohm find r3 at=4u

* boosted gate-to-signal voltage, early and late in the hold
let vgs1 = v(gate1) - v(sig1)
let vgs2 = v(gate2) - v(sig2)
let vgs3 = v(gate3) - v(sig3)
meas tran vgs1_start find vgs1 at=0.3u
meas tran vgs1_end   find vgs1 at=8.19u
meas tran vgs2_start find vgs2 at=0.3u
meas tran vgs2_end   find vgs2 at=8.19u
meas tran vgs3_start find vgs3 at=0.3u
meas tran vgs3_end   find vgs3 at=8.19u

let droop = vgs1_start - vgs1_end
let d2 = vgs2_start - vgs2_end
let d3 = vgs3_start - vgs3_end
if d2 > droop
  let droop = d2
end
if d3 > droop
  let droop = d3
end
let droop_mv = droop * 1000
let vgs_min = vgs3_end
if vgs1_end < vgs_min
  let vgs_min = vgs1_end
end
if vgs2_end < vgs_min
  let vgs_min = vgs2_end
end

let vpair = vecmax(v(vp1))
if vecmax(v(vp2)) > vpair
  let vpair = vecmax(v(vp2))
end
if vecmax(v(vp3)) > vpair
  let vpair = vecmax(v(vp3))
end
let vbulk = vecmax(v(gate3))

* the same through the hold alone, away from the switching edges
meas tran vh1 max v(vp1) from=300n to=8.1u
meas tran vh2 max v(vp2) from=300n to=8.1u
meas tran vh3 max v(vp3) from=300n to=8.1u
let vhold = vh1
if vh2 > vhold
  let vhold = vh2
end
if vh3 > vhold
  let vhold = vh3
end

* turn-off, en falling to the gate at 1 V (tgate NMOS off at 0.85 V)
meas tran toff trig v(en) val=0.6 fall=1 targ v(gate3) val=1.0 fall=1
let toff_ns = toff * 1e9

echo "r035_ohm = $&r035_ohm"
echo "r060_ohm = $&r060_ohm"
echo "r085_ohm = $&r085_ohm"
echo "vgs_min_v = $&vgs_min"
echo "droop_mv = $&droop_mv"
echo "vpair_max_v = $&vpair"
echo "vpair_hold_v = $&vhold"
echo "vbulk_max_v = $&vbulk"
echo "toff_ns = $&toff_ns"
.endc
.end
