ota_op : OTA gain at mid-swing and at each edge of the swing, with CMFB and bias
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
xc    outp outn cmc vocms vbn ph1 ph1_b ph2 ph2_b vddc vss cmfb

* sampling load, 2.2 pF per side
xclp  outp vss cap_cmim w=38.2u l=38.2u
xcln  outn vss cap_cmim w=38.2u l=38.2u

* ---------------------------------------------------------------------------
* Feedback: 1 pF from each output, and a 50 kOhm DC servo
* ---------------------------------------------------------------------------
* The servo source shifts each output down to vcmi and adds half the set difference.
xcfp  inn outp cap_cmim w=25.7u l=25.7u
xcfn  inp outn cap_cmim w=25.7u l=25.7u
esp   fbp 0 vol='v(outp) - v(vocms) + v(vcmi) - v(vset)/2'
esn   fbn 0 vol='v(outn) - v(vocms) + v(vcmi) + v(vset)/2'
xrfp  fbp inn vss rppd w=0.5u l=96u b=0
xrfn  fbn inp vss rppd w=0.5u l=96u b=0

* ---------------------------------------------------------------------------
* Levels
* ---------------------------------------------------------------------------
* Eight levels. A pair of levels 40 mV apart gives each gain: mid-swing, then
* with the output common mode moved to +0.25 V and to -0.25 V, so that both
* sides sit at one edge of the swing at once, then 0.46 and 0.5 V differential
* about VDD/2. The first level of each pair lasts three steps, because the
* switched-capacitor CMFB takes about eight clock periods a time constant.
.param t1='3*tstep' t2='4*tstep' t3='7*tstep' t4='8*tstep' t5='11*tstep'
+ t6='12*tstep' t7='15*tstep' tr='10n'
vset  vset 0 pwl(0 -0.02 {t1} -0.02 {t1+tr} 0.02 {t2} 0.02 {t2+tr} -0.02 {t3} -0.02
+ {t3+tr} 0.02 {t4} 0.02 {t4+tr} -0.02 {t5} -0.02 {t5+tr} 0.02 {t6} 0.02 {t6+tr} 0.46
+ {t7} 0.46 {t7+tr} 0.5)
vcms  vcms 0 pwl(0 0 {t2} 0 {t2+tr} 0.25 {t4} 0.25 {t4+tr} -0.25 {t6} -0.25 {t6+tr} 0)

* CMFB reference, vocm moved by the common-mode step
ecm   vocms 0 vol='v(vocm) + v(vcms)'

* step length and clock period carried into the control section
vtstep tstepn 0 {tstep}
vtclk  tclkn  0 {tclk}

.control
let ts = @vtstep[dc]
let tw = 10*@vtclk[dc]
let tend = 16*ts
tran 1n $&tend

let vod = v(outp) - v(outn)
let vid = v(inp) - v(inn)

* averages over the last ten clock periods of each level
compose tends values 3 4 7 8 11 12 15 16
let n = 1
while n < 9
  let t2 = tends[n-1]*ts
  let t1 = t2 - tw
  meas tran od_$&n avg vod from=$&t1 to=$&t2
  meas tran id_$&n avg vid from=$&t1 to=$&t2
  let n = n + 1
end

let gain_mid_db = db((od_2 - od_1)/(id_2 - id_1))
let gain_pos_db = db((od_4 - od_3)/(id_4 - id_3))
let gain_neg_db = db((od_6 - od_5)/(id_6 - id_5))
let gain_diff_db = db((od_8 - od_7)/(id_8 - id_7))
let gain_swing_db = gain_pos_db
if gain_neg_db < gain_pos_db
  let gain_swing_db = gain_neg_db
end

* output common mode at each edge, to show that the step was applied
let ocm = (v(outp) + v(outn))/2
let t2 = 8*ts
let t1 = t2 - tw
meas tran cm_pos avg ocm from=$&t1 to=$&t2
let t2 = 12*ts
let t1 = t2 - tw
meas tran cm_neg avg ocm from=$&t1 to=$&t2

let t2 = 3*ts
let t1 = t2 - tw
meas tran iota avg i(vsot) from=$&t1 to=$&t2
meas tran icm  avg i(vscm) from=$&t1 to=$&t2
meas tran vcmi avg v(vcmi) from=$&t1 to=$&t2
meas tran vocm avg v(vocm) from=$&t1 to=$&t2
meas tran outcm avg ocm from=$&t1 to=$&t2
let ota_ma = -(iota + icm)*1e3
let ota_mw = ota_ma*v(vdd)[0]
let vcm_mid = outcm
let out_pos = cm_pos - vocm
let out_neg = cm_neg - vocm

echo "gain_mid_db = $&gain_mid_db"
echo "gain_pos_db = $&gain_pos_db"
echo "gain_neg_db = $&gain_neg_db"
echo "gain_swing_db = $&gain_swing_db"
echo "gain_diff_db = $&gain_diff_db"
echo "out_pos = $&out_pos"
echo "out_neg = $&out_neg"
echo "ota_ma = $&ota_ma"
echo "ota_mw = $&ota_mw"
echo "vcmi = $&vcmi"
echo "vocm = $&vocm"
echo "out_cm = $&vcm_mid"
.endc
.end
