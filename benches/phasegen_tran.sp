phasegen_tran : phase gaps and early lead at 10 MHz
* ---------------------------------------------------------------------------
* phasegen_tran.sp : phase generator gaps, early lead and ph1 width
* ---------------------------------------------------------------------------

vsup vdd 0 dc {vdd}

vck ckr 0 pulse(0 {vdd} 20n 100p 100p 49.9n 100n)
rck ckr clk 100

xpg clk ph1 ph1_b ph1e ph1e_b ph2 ph2_b ph2e ph2e_b vdd 0 phasegen

* decode-like load on every output
cl1   ph1    0 100f
cl1b  ph1_b  0 100f
cl1e  ph1e   0 100f
cl1eb ph1e_b 0 100f
cl2   ph2    0 100f
cl2b  ph2_b  0 100f
cl2e  ph2e   0 100f
cl2eb ph2e_b 0 100f

.tran 0.01n 320n 0 0.1n

.control
set noaskquit
run
let vsup = vecmax(v(vdd))
let half = vsup / 2
let lo10 = vsup * 0.1
let hi90 = vsup * 0.9

* gap after CLK falls, ph1 down to ph2 up, and after CLK rises
meas tran g12 trig v(ph1) val=$&half fall=2 targ v(ph2) val=$&half rise=2
meas tran g21 trig v(ph2) val=$&half fall=2 targ v(ph1) val=$&half rise=2
meas tran g12e trig v(ph1) val=$&half fall=2 targ v(ph2e) val=$&half rise=2
meas tran g21e trig v(ph2) val=$&half fall=2 targ v(ph1e) val=$&half rise=2

* early lead of ph1e and ph2e
meas tran e1 trig v(ph1e) val=$&half fall=2 targ v(ph1) val=$&half fall=2
meas tran e2 trig v(ph2e) val=$&half fall=2 targ v(ph2) val=$&half fall=2

* rise alignment of the early phases
meas tran a1 trig v(ph1) val=$&half rise=1 td=150n targ v(ph1e) val=$&half rise=1 td=150n
meas tran a2 trig v(ph2) val=$&half rise=1 td=150n targ v(ph2e) val=$&half rise=1 td=150n

* ph1 width and edges
meas tran w1 trig v(ph1) val=$&half rise=2 targ v(ph1) val=$&half fall=2
meas tran tr1 trig v(ph1) val=$&lo10 rise=2 targ v(ph1) val=$&hi90 rise=2
meas tran skew trig v(ph1) val=$&half rise=2 targ v(ph1_b) val=$&half fall=2

let gap12_ns = g12 * 1e9
let gap21_ns = g21 * 1e9
if g12e < g12
  let gap12_ns = g12e * 1e9
end
if g21e < g21
  let gap21_ns = g21e * 1e9
end
let early_ns = e1 * 1e9
if e2 < e1
  let early_ns = e2 * 1e9
end
let align_ns = abs(a1) * 1e9
if abs(a2) > abs(a1)
  let align_ns = abs(a2) * 1e9
end
let ph1_ns = w1 * 1e9
let rise_ns = tr1 * 1e9
let skew_ns = skew * 1e9

echo "gap12_ns = $&gap12_ns"
echo "gap21_ns = $&gap21_ns"
echo "early_ns = $&early_ns"
echo "align_ns = $&align_ns"
echo "ph1_ns = $&ph1_ns"
echo "rise_ns = $&rise_ns"
echo "skew_ns = $&skew_ns"
.endc
.end
