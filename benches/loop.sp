loop : differential and CM loop gain of the core with its real loads
* ---------------------------------------------------------------------------
* loop.sp : phase margin of the core in four loop states
* ---------------------------------------------------------------------------
.include ../spice/mdac_pair.spice
* The OTA is cut at its boosters, so its parts are taken from its schematic.
.include ../spice/ota.spice

.param fast=1

* injection weights, changed between the four runs of a state
.param vinj=1 iinj=0 polarity=-1

* booster injection, zero except in the booster runs
.param vboost=0 bpolarity=1

* loop state, changed between the four states
.param gain=0 ph=1

* The bootswitch holds its gate on a capacitor with no DC path, so the gates
* it drives are bench sources here. After charge sharing it boosts by about
* 0.85 VDD above the output, which sits near VDD/2.
.param vboot={0.5*vdd + 0.85*vdd}

* ---------------------------------------------------------------------------
* One loop state: the core of mdac_core cut at the OTA output pins
* ---------------------------------------------------------------------------
* The OTA drives ap, an. Everything that mdac_core and the macro hang on the
* outputs sits on bp, bn. With amp_a=1 pair A amplifies and B samples the
* output, with amp_a=0 the roles swap. gain=1 puts the DAC on C2 (D = 0),
* ph=2 opens the sampling pair and moves the CMFB and comparators to ph2.
.subckt loop_state ap an bp bn fast fast_b vdd vss amp_a=1 gain=0 ph=1

* roles
.param amp_b={1-amp_a}
.param p2={ph-1}
.param c2on_a={amp_a*(1-gain) + amp_b*(1-p2)}
.param c2on_b={amp_b*(1-gain) + amp_a*(1-p2)}
.param dac_a={amp_a*gain}
.param dac_b={amp_b*gain}

* ---------------------------------------------------------------------------
* bench pins
* ---------------------------------------------------------------------------
vrp   vrp_s  0 0.85
vrn   vrn_s  0 0.35
vcm   vcm_s  0 0.6
rrp   vrp_s  vrefp 50
rrn   vrn_s  vrefn 50
rcm   vcm_s  vcm   50
rinp  vcm    vinp  1k
rinn  vcm    vinn  1k

* ---------------------------------------------------------------------------
* phases and switch controls
* ---------------------------------------------------------------------------
vph1  ph1    0 {vdd*(1-p2)}
vph1b ph1_b  0 {vdd*p2}
vph2  ph2    0 {vdd*p2}
vph2b ph2_b  0 {vdd*(1-p2)}

* pair A
vtca  topcm_a  0 {vdd*amp_b*(1-p2)}
vtaa  topamp_a 0 {vdd*amp_a}
vc1pa c1g_ap   0 {vboot}
vc1na c1g_an   0 {vboot}
vc1ba c1o_a_b  0 0
vc2pa c2g_ap   0 {vboot*c2on_a}
vc2na c2g_an   0 {vboot*c2on_a}
vc2ba c2o_a_b  0 {vdd*(1-c2on_a)}
vvpa  ving_ap  0 0
vvna  ving_an  0 0
vvba  vin_a_b  0 {vdd}
vg2a  g2_a     0 {vdd*dac_a}
vh1a  h1_a     0 0
vh1ba h1_a_b   0 {vdd}
vh0a  h0_a     0 {vdd*dac_a}
vh0ba h0_a_b   0 {vdd*(1-dac_a)}
vl1a  l1_a     0 {vdd*dac_a}
vl1ba l1_a_b   0 {vdd*(1-dac_a)}
vl0a  l0_a     0 0
vl0ba l0_a_b   0 {vdd}

* pair B
vtcb  topcm_b  0 {vdd*amp_a*(1-p2)}
vtab  topamp_b 0 {vdd*amp_b}
vc2pb c2g_bp   0 {vboot*c2on_b}
vc2nb c2g_bn   0 {vboot*c2on_b}
vc2bb c2o_b_b  0 {vdd*(1-c2on_b)}
vg2b  g2_b     0 {vdd*dac_b}
vh1b  h1_b     0 0
vh1bb h1_b_b   0 {vdd}
vh0b  h0_b     0 {vdd*dac_b}
vh0bb h0_b_b   0 {vdd*(1-dac_b)}
vl1b  l1_b     0 {vdd*dac_b}
vl1bb l1_b_b   0 {vdd*(1-dac_b)}
vl0b  l0_b     0 0
vl0bb l0_b_b   0 {vdd}

* trim code 0
vt0   trim0    0 0
vt1   trim1    0 0
vt2   trim2    0 0
vt3   trim3    0 0
vt0b  trim0_b  0 {vdd}
vt1b  trim1_b  0 {vdd}
vt2b  trim2_b  0 {vdd}
vt3b  trim3_b  0 {vdd}

* ---------------------------------------------------------------------------
* amplifier and its loads, wired as in mdac_core
* ---------------------------------------------------------------------------
xb    fast fast_b vcmi vocm vbp vbpc vbnc vbn vdd vss bias
* The OTA is assembled from its parts as in ota.spice, with a voltage
* injection between each folding node and its booster's input. That input is
* a follower gate, so the cut loads nothing and T = -v(fold)/v(input).
xotac xn xp ap an cmc vbp vbpc foldp foldn gcp gcn vdd vss ota_core
xbn   foldn_b vbnc gcn vbp vdd vss ota_booster
xbp   foldp_b vbnc gcp vbp vdd vss ota_booster
vinjn foldn_b foldn dc 0 ac {vboost}
vinjp foldp_b foldp dc 0 ac {vboost*bpolarity}
xcmfb bp bn cmc vocm vbn ph1 ph1_b ph2 ph2_b vdd vss cmfb
xcwop bp vss cparasitic c=50f
xcwon bn vss cparasitic c=50f
xcwxp xp vss cparasitic c=15f
xcwxn xn vss cparasitic c=15f

xpa xp xn bp bn b1p_a b1n_a vinp vinn vrefp vrefn vcmi
+ topcm_a topamp_a c1g_ap c1g_an c1o_a_b c2g_ap c2g_an c2o_a_b ving_ap ving_an vin_a_b
+ g2_a h1_a h1_a_b h0_a h0_a_b l1_a l1_a_b l0_a l0_a_b
+ trim0 trim1 trim2 trim3 trim0_b trim1_b trim2_b trim3_b vdd vss mdac_pair

xpbb xp xn bp bn bp bn bp bn vrefp vrefn vcmi
+ topcm_b topamp_b vss vss vdd c2g_bp c2g_bn c2o_b_b vss vss vdd
+ g2_b h1_b h1_b_b h0_b h0_b_b l1_b l1_b_b l0_b l0_b_b
+ trim0 trim1 trim2 trim3 trim0_b trim1_b trim2_b trim3_b vdd vss mdac_pair

* comparators, zero threshold off
xchi  bp bn vrefp vrefn vss ph2 ch ch_b vdd vss comparator
xclo  bp bn vrefn vrefp vss ph2 cl cl_b vdd vss comparator

* ---------------------------------------------------------------------------
* fixture
* ---------------------------------------------------------------------------
* DC paths for the summing nodes and cmc that are open at every frequency
* of the sweep. The servos stand in for the charge balance of the flip-around
* capacitors and of the CMFB at DC, so the operating point has no open-loop
* gain to balance and the output sits at vocm with no differential offset.
lsp   xp  srvp 1e12
lsn   xn  srvn 1e12
lcm   cmc srvc 1e12
bsrvp srvp 0 v = max(0, min(0.6, v(vcmi) + 0.5*(v(bp)-v(bn))))
bsrvn srvn 0 v = max(0, min(0.6, v(vcmi) - 0.5*(v(bp)-v(bn))))
bsrvc srvc 0 v = max(0, min(1, v(vbn) + 20*((v(bp)+v(bn))/2 - v(vocm))))
.ends

* The open sampling pair leaves its top plate and bottom plates on off
* switches only, and the operating point fails without a shunt. 1 TOhm
* on every node is below 1e-4 of any capacitor's admittance in the sweep.
.option rshunt=1e12

vsup  vdd    0 {vdd}
vss   vss    0 0
vf    fast   0 {fast*vdd}
vfb   fast_b 0 {(1-fast)*vdd}

* ---------------------------------------------------------------------------
* States: A in the unity hold, B in gain 2 (D = 0), each in ph1 and ph2
* ---------------------------------------------------------------------------
* The four states are run one at a time, each with its own operating point.
* Solved as one circuit, they share one gmin and source stepping schedule,
* which fails at typical in low-power mode and at the slow corners.
xcore ap an bp bn fast fast_b vdd vss loop_state amp_a={1-gain} gain={gain} ph={ph}

* Tian injection at the cut, polarity -1 for the differential loop and +1 for CM
vtp   bp  ap  dc 0 ac {vinj}
vtn   bn  an  dc 0 ac {vinj*polarity}
itp   0   bp  dc 0 ac {iinj}
itn   0   bn  dc 0 ac {iinj*polarity}

* Latches start decided, to avoid a metastable guess that fails the operating
* point. In ph1 the comparators are precharged and hold, in ph2 comp_hi reads
* low and comp_lo high on a zero output. The levels follow the supply: at
* 1.2 V on a 1.08 V supply the ph2 states failed at slow_cold in low-power mode.
.nodeset v(xcore.xchi.xa)={vdd} v(xcore.xchi.xb)={vdd*(2-ph)} v(xcore.xchi.na)=0 v(xcore.xchi.nb)={vdd*(ph-1)}
.nodeset v(xcore.ch)=0 v(xcore.ch_b)={vdd}
.nodeset v(xcore.xclo.xa)={vdd*(2-ph)} v(xcore.xclo.xb)={vdd} v(xcore.xclo.na)={vdd*(ph-1)} v(xcore.xclo.nb)=0
.nodeset v(xcore.cl)={vdd} v(xcore.cl_b)=0

* The bias core starts from near its own levels. Without this the operating
* point of gain 2 in ph1 failed source stepping at slow_cold.
.nodeset v(xcore.xb.vn)=0.45 v(xcore.xb.vpc)=0.6

.control
* The transient fallback of the operating point is turned off, because the
* 1e12 H inductors freeze the servo currents during it. It ends on a wrong
* point or in nan, and a failed operating point must fail the run instead.
optran 1 1 1 0 0 0

set pm_deg = 180
set cm_pm_deg = 180
set ugf_worst = 0
set bad_states = ""
let nbad = 0
set boost_pm_deg = 180
set boost_ugf_worst = 0

foreach g 0 1
  foreach p 1 2
    if $g = 0
      set st = u$p
    else
      set st = g$p
    end
    alterparam gain=$g
    alterparam ph=$p

    * operating point check
    alterparam polarity=-1
    alterparam vinj=1
    alterparam iinj=0
    reset
    op
    let vo = (v(bp) + v(bn))/2
    let vd = v(bp) - v(bn)
    echo "op $st : out_cm $&vo out_dm $&vd"
    let off = (abs(vo - v(xcore.vocm)) gt 0.05) or (abs(vd) gt 0.05)
    if off
      set bad_states = "$bad_states $st"
      let nbad = nbad + 1
    end

    * differential and CM, each as a voltage run and a current run
    ac dec 40 10k 20g
    set dm_v = $curplot
    alterparam vinj=0
    alterparam iinj=1
    reset
    ac dec 40 10k 20g
    set dm_i = $curplot
    alterparam polarity=1
    alterparam vinj=1
    alterparam iinj=0
    reset
    ac dec 40 10k 20g
    set cm_v = $curplot
    alterparam vinj=0
    alterparam iinj=1
    reset
    ac dec 40 10k 20g
    set cm_i = $curplot

    * return ratio at the cut, T = -v1 (v1 + i2) / (v1^2 + i1 v2), currents towards the load
    let tdm = -{$dm_v}.v(bp)*({$dm_v}.v(bp) - {$dm_i}.i(vtp))/({$dm_v}.v(bp)^2 - {$dm_v}.i(vtp)*{$dm_i}.v(bp))
    let tcm = -{$cm_v}.v(bp)*({$cm_v}.v(bp) - {$cm_i}.i(vtp))/({$cm_v}.v(bp)^2 - {$cm_v}.i(vtp)*{$cm_i}.v(bp))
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
    let cm_dc_db = db(tcm_mag[0])
    let pmd = 180 + phd
    let pmc = 180 + phc
    let ugm = ugf/1e6
    if ugm < 1
      set bad_states = "$bad_states $st"
      let nbad = nbad + 1
    end
    let ugcm = ugfc/1e6
    echo "state $st : dm_dc_db $&dc_db dm_ugf_mhz $&ugm cm_dc_db $&cm_dc_db cm_ugf_mhz $&ugcm"
    echo "pm_$st = $&pmd"
    echo "cm_$st = $&pmc"
    if pmd < $pm_deg
      set pm_deg = $&pmd
      set ugf_worst = $&ugm
    end
    if pmc < $cm_pm_deg
      set cm_pm_deg = $&pmc
    end

    * booster loops, cut at both boosters together, in phase and in antiphase
    alterparam vinj=0
    alterparam iinj=0
    alterparam vboost=1
    foreach bp 1 -1
      alterparam bpolarity=$bp
      reset
      ac dec 40 100k 20g
      let tb = -v(xcore.foldn)/v(xcore.foldn_b)
      let tb_mag = mag(tb)
      let tb_ph = cph(tb)*180/pi
      let tb_ph = tb_ph - 360*floor((tb_ph[0] + 180)/360)
      meas ac ugfb when tb_mag=1 fall=1
      meas ac phb find tb_ph at=ugfb
      let pmb = 180 + phb
      let ugb = ugfb/1e6
      let bdc = db(tb_mag[0])
      echo "booster $st $bp : dc_db $&bdc ugf_mhz $&ugb pm $&pmb"
      if pmb < $boost_pm_deg
        set boost_pm_deg = $&pmb
        set boost_ugf_worst = $&ugb
      end
    end
    alterparam vboost=0
  end
end
* A state whose operating point is off the working point, or whose loop
* crosses unity below 1 MHz, gives no margin at all, so the rows stay unmeasured.
if nbad = 0
  echo "pm_deg = $pm_deg"
  echo "cm_pm_deg = $cm_pm_deg"
else
  echo "loop: no proper operating point in state(s)$bad_states"
end
echo "ugf_mhz = $ugf_worst"
echo "boost_pm_deg = $boost_pm_deg"
echo "boost_ugf_mhz = $boost_ugf_worst"
.endc
.end
