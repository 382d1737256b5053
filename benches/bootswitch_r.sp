bootswitch_r : bootstrapped tgate on-resistance, droop, turn-off charge and device stress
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

* ---------------------------------------------------------------------------
* three bootswitches with their tgates
* ---------------------------------------------------------------------------
* vq1 to vq3 measure the current each bootswitch draws from its signal. The
* tgate PMOS halves stay on, so the loads stay on the signal while the
* NMOS halves switch.

* level 1
vq1  sig1 bs1 dc 0
xb1  en en_b bs1 gate1 vdd 0 bootswitch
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
vq2  sig2 bs2 dc 0
xb2  en en_b bs2 gate2 vdd 0 bootswitch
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
vq3  sig3 bs3 dc 0
xb3  en en_b bs3 gate3 vdd 0 bootswitch
xt3a sig3 b3a gate3 0 vdd 0 tgate
xt3b sig3 b3b gate3 0 vdd 0 tgate
xt3c sig3 b3c gate3 0 vdd 0 tgate
xt3d sig3 b3d gate3 0 vdd 0 tgate
c3a b3a 0 1p
c3b b3b 0 1p
c3c b3c 0 0.5p
c3d b3d 0 0.5p
i3 0 b3a dc 10u

* ---------------------------------------------------------------------------
* device stress probe
* ---------------------------------------------------------------------------
* One node per device of the bootswitch and for the tgate NMOS, holding the
* largest of its gate-source, gate-drain and drain-source voltages (the
* plate voltage for xcb).
.subckt stress s g e eb vd ct cb x y hd pg md lo tb
bpxcb     pxcb     0 v=abs(v(ct)-v(cb))
bpxch     pxch     0 v=max(max(abs(v(g)-v(ct)), abs(v(g)-v(vd))), abs(v(vd)-v(ct)))
bpxbot    pxbot    0 v=max(max(abs(v(hd)), abs(v(hd)-v(cb))), abs(v(cb)))
bpxsn     pxsn     0 v=max(max(abs(v(y)-v(s)), abs(v(y)-v(cb))), abs(v(cb)-v(s)))
bpxsp     pxsp     0 v=max(max(abs(v(hd)-v(s)), abs(v(hd)-v(cb))), abs(v(cb)-v(s)))
bpxan     pxan     0 v=max(max(abs(v(e)), abs(v(e)-v(x))), abs(v(x)))
bpxap     pxap     0 v=max(max(abs(v(e)-v(vd)), abs(v(e)-v(x))), abs(v(x)-v(vd)))
bpxbn     pxbn     0 v=max(max(abs(v(x)), abs(v(x)-v(y))), abs(v(y)))
bpxbp     pxbp     0 v=max(max(abs(v(x)-v(vd)), abs(v(x)-v(y))), abs(v(y)-v(vd)))
bpxcn     pxcn     0 v=max(max(abs(v(y)), abs(v(y)-v(hd))), abs(v(hd)))
bpxcp     pxcp     0 v=max(max(abs(v(y)-v(vd)), abs(v(y)-v(hd))), abs(v(hd)-v(vd)))
bpxtop    pxtop    0 v=max(max(abs(v(pg)-v(ct)), abs(v(pg)-v(g))), abs(v(g)-v(ct)))
bpxpu     pxpu     0 v=max(max(abs(v(md)-v(vd)), abs(v(md)-v(pg))), abs(v(pg)-v(vd)))
bpxkick   pxkick   0 v=max(max(abs(v(e)-v(cb)), abs(v(e)-v(pg))), abs(v(pg)-v(cb)))
bpxfollow pxfollow 0 v=max(max(abs(v(g)-v(cb)), abs(v(g)-v(pg))), abs(v(pg)-v(cb)))
bpxcasc   pxcasc   0 v=max(max(abs(v(vd)-v(md)), abs(v(vd)-v(g))), abs(v(g)-v(md)))
bpxoff    pxoff    0 v=max(max(abs(v(hd)-v(lo)), abs(v(hd)-v(md))), abs(v(md)-v(lo)))
bpxoffb   pxoffb   0 v=max(max(abs(v(eb)), abs(v(eb)-v(lo))), abs(v(lo)))
bpxhold   pxhold   0 v=max(max(abs(v(hd)-v(vd)), abs(v(hd)-v(md))), abs(v(md)-v(vd)))
bpxholdb  pxholdb  0 v=max(max(abs(v(eb)-v(vd)), abs(v(eb)-v(md))), abs(v(md)-v(vd)))
bptgate   ptgate   0 v=max(max(abs(v(g)-v(tb)), abs(v(g)-v(s))), abs(v(s)-v(tb)))

.ends stress

xp1 sig1 gate1 en en_b vdd xb1.ctop xb1.cbot xb1.x xb1.y xb1.hold xb1.pg xb1.mid xb1.low b1a stress
xp2 sig2 gate2 en en_b vdd xb2.ctop xb2.cbot xb2.x xb2.y xb2.hold xb2.pg xb2.mid xb2.low b2a stress
xp3 sig3 gate3 en en_b vdd xb3.ctop xb3.cbot xb3.x xb3.y xb3.hold xb3.pg xb3.mid xb3.low b3a stress

.tran 0.1n 8.4u 0 5n

.control
set noaskquit
run

* ---------------------------------------------------------------------------
* on-resistance and held gate
* ---------------------------------------------------------------------------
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

* ---------------------------------------------------------------------------
* edges
* ---------------------------------------------------------------------------
let half = vecmax(v(vdd)) / 2

* turn-on, en rising to the gate at 90 % of its held Vgs
let on1 = 0.9 * vgs1_start
let on2 = 0.9 * vgs2_start
let on3 = 0.9 * vgs3_start
meas tran ton1 trig v(en) val=$&half rise=1 targ vgs1 val=$&on1 rise=1
meas tran ton2 trig v(en) val=$&half rise=1 targ vgs2 val=$&on2 rise=1
meas tran ton3 trig v(en) val=$&half rise=1 targ vgs3 val=$&on3 rise=1
let t_on = ton1
if ton2 > t_on
  let t_on = ton2
end
if ton3 > t_on
  let t_on = ton3
end
let t_on_ns = t_on * 1e9

* bottom plate released at turn-on, and at turn-off the time from xsn
* opening to cbot being grounded
meas tran trel  trig v(en) val=$&half rise=1 targ v(xb3.hold) val=$&half fall=1
meas tran topen trig v(en) val=$&half fall=1 targ v(xb3.y)    val=$&half fall=1
meas tran tgnd  trig v(en) val=$&half fall=1 targ v(xb3.hold) val=$&half rise=1
let t_release_ns = trel * 1e9
let t_order_ns = (tgnd - topen) * 1e9

* turn-off, en falling to the gate at 1 V (tgate NMOS off at 0.85 V)
meas tran toff trig v(en) val=$&half fall=1 targ v(gate3) val=1.0 fall=1
let toff_ns = toff * 1e9

* charge drawn from the signal in the 20 ns after each edge
meas tran qon1  integ i(vq1) from=200n to=220n
meas tran qon2  integ i(vq2) from=200n to=220n
meas tran qon3  integ i(vq3) from=200n to=220n
meas tran qoff1 integ i(vq1) from=8.2u to=8.22u
meas tran qoff2 integ i(vq2) from=8.2u to=8.22u
meas tran qoff3 integ i(vq3) from=8.2u to=8.22u
let q_on = max(max(abs(qon1), abs(qon2)), abs(qon3))
let q_off = max(max(abs(qoff1), abs(qoff2)), abs(qoff3))
let q_on_fc = q_on * 1e15
let q_off_fc = q_off * 1e15

* ---------------------------------------------------------------------------
* device stress
* ---------------------------------------------------------------------------
* each device over the three levels, then the largest of all
let vpair = 0
set pair_dev = none
foreach dev xcb xch xbot xsn xsp xan xap xbn xbp xcn xcp xtop xpu xkick xfollow xcasc xoff xoffb xhold xholdb tgate
  let peak = max(max(vecmax(v(xp1.p$dev)), vecmax(v(xp2.p$dev))), vecmax(v(xp3.p$dev)))
  echo "$dev: largest pair $&peak"
  if peak > vpair
    let vpair = peak
    set pair_dev = $dev
  end
end

* against the bulk the boosted gate leads, on the NMOS of xfollow, xcasc
* and the tgates, whose bulk is vss
let vbulk = max(max(vecmax(v(gate1)), vecmax(v(gate2))), vecmax(v(gate3)))

* the same through the hold alone, away from the switching edges
let hold_window = (time gt 300e-9) and (time lt 8.1e-6)
let vhold = 0
foreach dev xcb xch xbot xsn xsp xan xap xbn xbp xcn xcp xtop xpu xkick xfollow xcasc xoff xoffb xhold xholdb tgate
  let peak = max(max(vecmax(v(xp1.p$dev) * hold_window), vecmax(v(xp2.p$dev) * hold_window)), vecmax(v(xp3.p$dev) * hold_window))
  if peak > vhold
    let vhold = peak
  end
end

echo "r035_ohm = $&r035_ohm"
echo "r060_ohm = $&r060_ohm"
echo "r085_ohm = $&r085_ohm"
echo "vgs_min_v = $&vgs_min"
echo "droop_mv = $&droop_mv"
echo "t_on_ns = $&t_on_ns"
echo "toff_ns = $&toff_ns"
echo "t_release_ns = $&t_release_ns"
echo "t_order_ns = $&t_order_ns"
echo "q_off_fc = $&q_off_fc"
echo "q_on_fc = $&q_on_fc"
echo "vpair_max_v = $&vpair"
echo "vpair_hold_v = $&vhold"
echo "vbulk_max_v = $&vbulk"
echo "largest terminal pair: $pair_dev"
.endc
.end
