ota_op : OTA gain at mid-swing and at full swing, with CMFB and bias
* ---------------------------------------------------------------------------
* ota_op.sp : OTA DC gain, supply current and reference levels
* ---------------------------------------------------------------------------
.param fast=1
.param tclk='fast > 0.5 ? 100n : 1u'
.param tstep='fast > 0.5 ? 3u : 15u'

* The input difference at 60 dB is some tens of microvolts, so the tolerances are
* tightened to keep the numerical error well below it.
.options reltol=1e-6 vntol=1n abstol=1e-14

vsup  vdd    0 {vdd}
vss   vss    0 0
vf    fast   0 {fast*vdd}
vfb   fast_b 0 {(1-fast)*vdd}

* non-overlapping phases, 1 ns gaps
vp1   ph1    0 pulse(0 {vdd} 1n 0.2n 0.2n {tclk/2-2.4n} {tclk})
vp1b  ph1_b  0 pulse({vdd} 0 1n 0.2n 0.2n {tclk/2-2.4n} {tclk})
vp2   ph2    0 pulse(0 {vdd} {tclk/2+1n} 0.2n 0.2n {tclk/2-2.4n} {tclk})
vp2b  ph2_b  0 pulse({vdd} 0 {tclk/2+1n} 0.2n 0.2n {tclk/2-2.4n} {tclk})

* ---------------------------------------------------------------------------
* Device under test
* ---------------------------------------------------------------------------
xb    fast fast_b vcmi vocm vbp vbpc vbnc vbn vdd vss bias
vsot  vddo   vdd 0
vscm  vddc   vdd 0
xo    inp inn outp outn cmc vbp vbpc vbnc vddo vss ota
xc    outp outn cmc vocm vbn ph1 ph1_b ph2 ph2_b vddc vss cmfb

* sampling load, 2.2 pF per side
xclp  outp vss cap_cmim w=38.2u l=38.2u
xcln  outn vss cap_cmim w=38.2u l=38.2u

* ---------------------------------------------------------------------------
* Feedback: 1 pF from each output, and a 50 kOhm DC servo
* ---------------------------------------------------------------------------
* The servo source shifts each output down to vcmi and adds half the set difference.
xcfp  inn outp cap_cmim w=25.7u l=25.7u
xcfn  inp outn cap_cmim w=25.7u l=25.7u
esp   fbp 0 vol='v(outp) - v(vocm) + v(vcmi) - v(vset)/2'
esn   fbn 0 vol='v(outn) - v(vocm) + v(vcmi) + v(vset)/2'
xrfp  fbp inn vss rppd w=0.5u l=96u b=0
xrfn  fbn inp vss rppd w=0.5u l=96u b=0

* set difference after two steps of settling: -/+ 20 mV about zero, then 0.46 and 0.5 V
* each way
vset  vset 0 pwl(0 -0.02 {3*tstep} -0.02 {3*tstep+10n} 0.02 {4*tstep} 0.02 {4*tstep+10n} 0.46
+ {5*tstep} 0.46 {5*tstep+10n} 0.5 {6*tstep} 0.5 {6*tstep+10n} -0.46 {7*tstep} -0.46
+ {7*tstep+10n} -0.5 {8*tstep} -0.5)

* step length and clock period carried into the control section
vtstep tstepn 0 {tstep}
vtclk  tclkn  0 {tclk}

.control
let ts = @vtstep[dc]
let tw = 10*@vtclk[dc]
let tend = 8*ts
tran 1n $&tend

let vod = v(outp) - v(outn)
let vid = v(inp) - v(inn)

* averages over the last ten clock periods of each level
let n = 1
while n < 7
  let t2 = (n + 2)*ts
  let t1 = t2 - tw
  meas tran od_$&n avg vod from=$&t1 to=$&t2
  meas tran id_$&n avg vid from=$&t1 to=$&t2
  let n = n + 1
end

let gain_mid_db = db((od_2 - od_1)/(id_2 - id_1))
let gain_pos_db = db((od_4 - od_3)/(id_4 - id_3))
let gain_neg_db = db((od_6 - od_5)/(id_6 - id_5))
let gain_swing_db = gain_pos_db
if gain_neg_db < gain_pos_db
  let gain_swing_db = gain_neg_db
end

let t2 = 3*ts
let t1 = t2 - tw
meas tran iota avg i(vsot) from=$&t1 to=$&t2
meas tran icm  avg i(vscm) from=$&t1 to=$&t2
meas tran vcmi avg v(vcmi) from=$&t1 to=$&t2
meas tran vocm avg v(vocm) from=$&t1 to=$&t2
let ocm = (v(outp) + v(outn))/2
meas tran outcm avg ocm from=$&t1 to=$&t2
let ota_ma = -(iota + icm)*1e3
let vcm_mid = outcm

echo "gain_mid_db = $&gain_mid_db"
echo "gain_swing_db = $&gain_swing_db"
echo "gain_pos_db = $&gain_pos_db"
echo "gain_neg_db = $&gain_neg_db"
echo "ota_ma = $&ota_ma"
echo "vcmi = $&vcmi"
echo "vocm = $&vocm"
echo "out_cm = $&vcm_mid"
.endc
.end
