ota_ac : loop gain of the flip-around loop, differential and common mode
* ---------------------------------------------------------------------------
* ota_ac.sp : differential and CM loop gain in four loop states
* ---------------------------------------------------------------------------
.param fast=1

* injection weights, changed between the four runs
.param vinj=1 iinj=0 polarity=-1

* ---------------------------------------------------------------------------
* One loop state: bias, OTA, CMFB and flip-around capacitors of one side pair
* ---------------------------------------------------------------------------
* The loop is cut between the OTA pins (ap, an) and the load side (bp, bn).
* c2p and c2n take the far plates of C2 (bp, bn in the unity hold, vss in gain 2).
.subckt ota_ac_state ap an bp bn c2p c2n lp ln ph1 ph1_b ph2 ph2_b fast fast_b vdd vss
xb    fast fast_b vcmi vocm vbp vbpc vbnc vbn vdd vss bias
xo    sp sn ap an cmc vbp vbpc vbnc vdd vss ota
xc    bp bn cmc vocm vbn ph1 ph1_b ph2 ph2_b vdd vss cmfb

* C1 of 1 pF and the two 0.5 pF halves of C2 per side
xc1p  sn bp  cap_cmim w=25.7u l=25.7u
xc1n  sp bn  cap_cmim w=25.7u l=25.7u
xc2p1 sn c2p cap_cmim w=18.2u l=18.2u
xc2p2 sn c2p cap_cmim w=18.2u l=18.2u
xc2n1 sp c2n cap_cmim w=18.2u l=18.2u
xc2n2 sp c2n cap_cmim w=18.2u l=18.2u

* sampling pair, 2.2 pF per side (lp, ln at vss when loaded, on the output otherwise)
xclp  lp bp  cap_cmim w=38.2u l=38.2u
xcln  ln bn  cap_cmim w=38.2u l=38.2u

* summing nodes, wire and switch estimate
xcwp  sp vss cparasitic c=20f
xcwn  sn vss cparasitic c=20f

* fixture: DC paths that are open at every frequency of the sweep
lsp   sp  vcmi 1e12
lsn   sn  vcmi 1e12
lcm   cmc srv  1e12
bsrv  srv 0 v = v(vbn) + 20*((v(bp)+v(bn))/2 - v(vocm))
.ends

vsup  vdd    0 {vdd}
vss   vss    0 0
vf    fast   0 {fast*vdd}
vfb   fast_b 0 {(1-fast)*vdd}
vhi   hi     0 {vdd}
vlo   lo     0 0

* ---------------------------------------------------------------------------
* States: unity hold and gain 2, each with and without the sampling pair
* ---------------------------------------------------------------------------
xu1   ap_u1 an_u1 bp_u1 bn_u1 bp_u1 bn_u1 vss   vss   hi lo lo hi fast fast_b vdd vss ota_ac_state
xu2   ap_u2 an_u2 bp_u2 bn_u2 bp_u2 bn_u2 bp_u2 bn_u2 lo hi hi lo fast fast_b vdd vss ota_ac_state
xg1   ap_g1 an_g1 bp_g1 bn_g1 vss   vss   vss   vss   hi lo lo hi fast fast_b vdd vss ota_ac_state
xg2   ap_g2 an_g2 bp_g2 bn_g2 vss   vss   bp_g2 bn_g2 lo hi hi lo fast fast_b vdd vss ota_ac_state

* Tian injection at each cut, polarity -1 for the differential loop and +1 for CM
vtp_u1 bp_u1 ap_u1 dc 0 ac {vinj}
vtn_u1 bn_u1 an_u1 dc 0 ac {vinj*polarity}
itp_u1 0 bp_u1 dc 0 ac {iinj}
itn_u1 0 bn_u1 dc 0 ac {iinj*polarity}
vtp_u2 bp_u2 ap_u2 dc 0 ac {vinj}
vtn_u2 bn_u2 an_u2 dc 0 ac {vinj*polarity}
itp_u2 0 bp_u2 dc 0 ac {iinj}
itn_u2 0 bn_u2 dc 0 ac {iinj*polarity}
vtp_g1 bp_g1 ap_g1 dc 0 ac {vinj}
vtn_g1 bn_g1 an_g1 dc 0 ac {vinj*polarity}
itp_g1 0 bp_g1 dc 0 ac {iinj}
itn_g1 0 bn_g1 dc 0 ac {iinj*polarity}
vtp_g2 bp_g2 ap_g2 dc 0 ac {vinj}
vtn_g2 bn_g2 an_g2 dc 0 ac {vinj*polarity}
itp_g2 0 bp_g2 dc 0 ac {iinj}
itn_g2 0 bn_g2 dc 0 ac {iinj*polarity}

.control
* differential and CM, each as a voltage run and a current run (plots ac1 to ac4)
foreach mode -1 1
  alterparam polarity=$mode
  alterparam vinj=1
  alterparam iinj=0
  reset
  ac dec 40 10k 20g
  alterparam vinj=0
  alterparam iinj=1
  reset
  ac dec 40 10k 20g
end

* return ratio at the cut, T = -v1 (v1 + i2) / (v1^2 + i1 v2), currents towards the load
let pm_deg = 180
let cm_pm_deg = 180
let ugf_worst = 0
foreach st u1 u2 g1 g2
  let tdm = -ac1.v(bp_$st)*(ac1.v(bp_$st) - ac2.i(vtp_$st))/(ac1.v(bp_$st)^2 - ac1.i(vtp_$st)*ac2.v(bp_$st))
  let tcm = -ac3.v(bp_$st)*(ac3.v(bp_$st) - ac4.i(vtp_$st))/(ac3.v(bp_$st)^2 - ac3.i(vtp_$st)*ac4.v(bp_$st))
  let tdm_mag = mag(tdm)
  let tcm_mag = mag(tcm)
  let tdm_ph = cph(tdm)*180/pi
  let tcm_ph = cph(tcm)*180/pi
  let tdm_ph = tdm_ph - 360*floor((tdm_ph[0] + 180)/360)
  let tcm_ph = tcm_ph - 360*floor((tcm_ph[0] + 180)/360)
  meas ac ugf when tdm_mag=1 fall=1
  meas ac phd find tdm_ph at=ugf
  meas ac ugfc when tcm_mag=1 fall=1
  meas ac phc find tcm_ph at=ugfc
  let dc_db = db(tdm_mag[0])
  let pmd = 180 + phd
  let pmc = 180 + phc
  let ugm = ugf/1e6
  let ugcm = ugfc/1e6
  echo "state $st : dm_dc_db $&dc_db dm_ugf_mhz $&ugm dm_pm $&pmd cm_ugf_mhz $&ugcm cm_pm $&pmc"
  if pmd < pm_deg
    let pm_deg = pmd
    let ugf_worst = ugm
  end
  if pmc < cm_pm_deg
    let cm_pm_deg = pmc
  end
end
echo "pm_deg = $&pm_deg"
echo "cm_pm_deg = $&cm_pm_deg"
echo "ugf_mhz = $&ugf_worst"
.endc
.end
