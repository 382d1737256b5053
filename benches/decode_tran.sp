decode_tran : phase generator and decode through a conversion frame
* ---------------------------------------------------------------------------
* decode_tran.sp : phasegen and decode, role change glitches and function
* ---------------------------------------------------------------------------

vsup vdd 0 dc {vdd}

vck ckr 0 pulse(0 {vdd} 20n 100p 100p 49.9n 100n)
rck ckr clk 100

* ---------------------------------------------------------------------------
* Sequencer roles and comparator decisions
* ---------------------------------------------------------------------------
* Cycles c0 to c9 and then c0, c1 of the next frame. Roles change 3 ns after
* CLK falls, decisions 3 ns into ph2.
vamp amp_ar 0 pwl(0 0
+ 73n 0 73.1n {vdd}
+ 173n {vdd} 173.1n 0
+ 273n 0 273.1n {vdd}
+ 373n {vdd} 373.1n 0
+ 473n 0 473.1n {vdd}
+ 573n {vdd} 573.1n 0
+ 673n 0 673.1n {vdd}
+ 773n {vdd} 773.1n 0
+ 1073n 0 1073.1n {vdd})
rsamp amp_ar amp_a 200
vtrk trackr 0 pwl(0 {vdd}
+ 73n {vdd} 73.1n 0
+ 873n 0 873.1n {vdd}
+ 1073n {vdd} 1073.1n 0)
rstrk trackr track 200
vuni unityr 0 pwl(0 0
+ 73n 0 73.1n {vdd}
+ 173n {vdd} 173.1n 0
+ 1073n 0 1073.1n {vdd})
rsuni unityr unity 200
vzth zthrr 0 pwl(0 0
+ 773n 0 773.1n {vdd}
+ 873n {vdd} 873.1n 0)
rszth zthrr zthr 200
vch chr 0 pwl(0 {vdd}
+ 173n {vdd} 173.1n 0
+ 373n 0 373.1n {vdd}
+ 473n {vdd} 473.1n 0
+ 673n 0 673.1n {vdd}
+ 773n {vdd} 773.1n 0
+ 973n 0 973.1n {vdd}
+ 1073n {vdd} 1073.1n 0)
rsch chr ch 200
vcl clr 0 pwl(0 {vdd}
+ 273n {vdd} 273.1n 0
+ 373n 0 373.1n {vdd}
+ 473n {vdd} 473.1n 0
+ 573n 0 573.1n {vdd}
+ 873n {vdd} 873.1n 0
+ 973n 0 973.1n {vdd}
+ 1173n {vdd} 1173.1n 0)
rscl clr cl 200

* ---------------------------------------------------------------------------
* Blocks
* ---------------------------------------------------------------------------
xpg clk ph1 ph1_b ph1e ph1e_b ph2 ph2_b ph2e ph2e_b vdd 0 phasegen
xdc clk ph1 ph1e ph2 ph2e amp_a track unity zthr ch cl
+ topcm_a topamp_a c1o_a c1o_a_b c2o_a c2o_a_b vin_a vin_a_b g2_a
+ h1_a h1_a_b h0_a h0_a_b l1_a l1_a_b l0_a l0_a_b
+ topcm_b topamp_b c2o_b c2o_b_b g2_b
+ h1_b h1_b_b h0_b h0_b_b l1_b l1_b_b l0_b l0_b_b zero vdd 0 decode

* switch gates and wire on every output
cltopcma    topcm_a   0 75f
cltopampa   topamp_a  0 75f
clc1oa      c1o_a     0 75f
clc1oab     c1o_a_b   0 75f
clc2oa      c2o_a     0 75f
clc2oab     c2o_a_b   0 75f
clvina      vin_a     0 75f
clvinab     vin_a_b   0 75f
clg2a       g2_a      0 75f
clh1a       h1_a      0 75f
clh1ab      h1_a_b    0 75f
clh0a       h0_a      0 75f
clh0ab      h0_a_b    0 75f
cll1a       l1_a      0 75f
cll1ab      l1_a_b    0 75f
cll0a       l0_a      0 75f
cll0ab      l0_a_b    0 75f
cltopcmb    topcm_b   0 75f
cltopampb   topamp_b  0 75f
clc2ob      c2o_b     0 75f
clc2obb     c2o_b_b   0 75f
clg2b       g2_b      0 75f
clh1b       h1_b      0 75f
clh1bb      h1_b_b    0 75f
clh0b       h0_b      0 75f
clh0bb      h0_b_b    0 75f
cll1b       l1_b      0 75f
cll1bb      l1_b_b    0 75f
cll0b       l0_b      0 75f
cll0bb      l0_b_b    0 75f
clzero      zero      0 75f

* start from zero with uic, because the operating point of the opaque
* latches does not converge at slow_cold; checks begin in c2
.tran 0.01n 1220n 0 0.2n uic

.control
set noaskquit
run
let vsup = vecmax(v(vdd))
let half = vsup / 2
let lo10 = vsup * 0.1
let hi90 = vsup * 0.9

* ---------------------------------------------------------------------------
* Function at mid ph1 and mid ph2, cycles c2 to c1
* ---------------------------------------------------------------------------
compose tchk values 245n 295n 345n 395n 445n 495n 545n 595n 645n 695n 745n 795n 845n 895n 945n 995n 1045n 1095n 1145n 1195n
compose e_topcm_a values 1 0 0 0 1 0 0 0 1 0 0 0 1 0 1 1 1 1 0 0
compose e_topamp_a values 0 0 1 1 0 0 1 1 0 0 1 1 0 0 0 0 0 0 1 1
compose e_c1o_a values 1 1 1 1 1 1 1 1 1 1 1 1 1 1 0 0 0 0 1 1
compose e_c2o_a values 1 0 0 0 1 0 0 0 1 0 0 0 1 0 0 0 0 0 1 1
compose e_vin_a values 0 0 0 0 0 0 0 0 0 0 0 0 0 0 1 1 1 1 0 0
compose e_g2_a values 0 0 1 1 0 0 1 1 0 0 1 1 0 0 0 0 0 0 0 0
compose e_h1_a values 0 0 0 0 0 0 0 0 0 0 1 1 0 0 0 0 0 0 0 0
compose e_h0_a values 0 0 1 1 0 0 1 1 0 0 0 0 0 0 0 0 0 0 0 0
compose e_l1_a values 0 0 0 0 0 0 0 0 0 0 1 1 0 0 0 0 0 0 0 0
compose e_l0_a values 0 0 1 1 0 0 1 1 0 0 0 0 0 0 0 0 0 0 0 0
compose e_topcm_b values 0 0 1 0 0 0 1 0 0 0 1 0 0 0 0 0 0 0 1 0
compose e_topamp_b values 1 1 0 0 1 1 0 0 1 1 0 0 1 1 1 1 1 1 0 0
compose e_c2o_b values 0 0 1 0 0 0 1 0 0 0 1 0 0 0 0 0 0 0 1 0
compose e_g2_b values 1 1 0 0 1 1 0 0 1 1 0 0 1 1 1 1 1 1 0 0
compose e_h1_b values 0 0 0 0 1 1 0 0 0 0 0 0 0 0 0 0 0 0 0 0
compose e_h0_b values 1 1 0 0 0 0 0 0 1 1 0 0 1 1 1 1 1 1 0 0
compose e_l1_b values 1 1 0 0 1 1 0 0 1 1 0 0 1 1 1 1 1 1 0 0
compose e_l0_b values 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
compose e_zero values 0 0 0 0 0 0 0 0 0 0 0 0 1 1 0 0 0 0 0 0
let errors = 0
let nchk = length(tchk)
foreach out topcm_a topamp_a c1o_a c2o_a vin_a g2_a h1_a h0_a l1_a l0_a topcm_b topamp_b c2o_b g2_b h1_b h0_b l1_b l0_b zero
  let want = e_$out
  let i = 0
  while i < nchk
    let tt = tchk[i]
    meas tran y find v($out) at=$&tt
    if abs(y - want[i] * vsup) > half
      let errors = errors + 1
      echo "mismatch $out at $&tt"
    end
    let i = i + 1
  end
end

* complements
foreach out c1o_a c2o_a vin_a h1_a h0_a l1_a l0_a c2o_b h1_b h0_b l1_b l0_b
  set outb = {$out}_b
  let i = 0
  while i < nchk
    let tt = tchk[i]
    meas tran y find v($out) at=$&tt
    meas tran yb find v($outb) at=$&tt
    if abs(y + yb - vsup) > half
      let errors = errors + 1
      echo "complement mismatch $out at $&tt"
    end
    let i = i + 1
  end
end

* ---------------------------------------------------------------------------
* Glitches in the gap after CLK rises
* ---------------------------------------------------------------------------
* Window from 0.3 ns after ph2 falls to ph1 rising, cycles c1 to c1 of the
* next frame. An output settled at the same level at both ends of the
* window must not cross half supply inside it.
let glitches = 0
let spike = 0
let k = 1
while k <= 11
  let tc = (k * 100 + 15) * 1n
  meas tran tf when v(ph2)=$&half fall=1 td=$&tc
  meas tran tr when v(ph1)=$&half rise=1 td=$&tc
  let ts = tf + 0.3n
  foreach out topcm_a topamp_a c1o_a c1o_a_b c2o_a c2o_a_b vin_a vin_a_b g2_a h1_a h1_a_b h0_a h0_a_b l1_a l1_a_b l0_a l0_a_b topcm_b topamp_b c2o_b c2o_b_b g2_b h1_b h1_b_b h0_b h0_b_b l1_b l1_b_b l0_b l0_b_b zero
    meas tran y0 find v($out) at=$&ts
    meas tran y1 find v($out) at=$&tr
    meas tran ymax max v($out) from=$&ts to=$&tr
    meas tran ymin min v($out) from=$&ts to=$&tr
    if (y0 < lo10) & (y1 < lo10) & (ymax > spike)
      let spike = ymax
    end
    if (y0 < lo10) & (y1 < lo10) & (ymax > half)
      let glitches = glitches + 1
      echo "glitch high $out in gap $&k"
    end
    if (y0 > hi90) & (y1 > hi90) & (ymin < half)
      let glitches = glitches + 1
      echo "glitch low $out in gap $&k"
    end
  end
  let k = k + 1
end

* ---------------------------------------------------------------------------
* Timing
* ---------------------------------------------------------------------------
* ph1 rising to topamp_a rising in c1, and its edges into the load
meas tran dly trig v(ph1) val=$&half rise=1 td=110n targ v(topamp_a) val=$&half rise=1 td=110n
meas tran trise trig v(topamp_a) val=$&lo10 rise=1 td=110n targ v(topamp_a) val=$&hi90 rise=1 td=110n
meas tran tfall trig v(topamp_a) val=$&hi90 fall=1 td=210n targ v(topamp_a) val=$&lo10 fall=1 td=210n

let topamp_dly_ns = dly * 1e9
let edge_ns = trise * 1e9
if tfall > trise
  let edge_ns = tfall * 1e9
end

meas tran isup avg i(vsup) from=220n to=1220n
let power_uw = -isup * vsup * 1e6

echo "func_errors = $&errors"
echo "gap_glitches = $&glitches"
echo "gap_spike_v = $&spike"
echo "topamp_dly_ns = $&topamp_dly_ns"
echo "edge_ns = $&edge_ns"
echo "power_uw = $&power_uw"
.endc
.end
