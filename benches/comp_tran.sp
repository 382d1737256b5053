comp_tran : comparator thresholds over input common mode, and decision delay
* ---------------------------------------------------------------------------
* comp_tran.sp : comparator thresholds by slow ramps, delay at 5 mV
* ---------------------------------------------------------------------------

.param cm_low  = 0.50
.param cm_mid  = {vdd/2}
.param cm_high = 0.66

* ---------------------------------------------------------------------------
* Supplies, references and strobe
* ---------------------------------------------------------------------------
* comp_hi and comp_lo have their own supplies for power, the zero-threshold
* copy has a third.
vsuph vddh 0 dc {vdd}
vsupl vddl 0 dc {vdd}
vsupz vddz 0 dc {vdd}

vrp refpr 0 dc 0.85
vrn refnr 0 dc 0.35
rrp refpr refp 50
rrn refnr refn 50
crp refp 0 2p
crn refn 0 2p

* 10 MHz, evaluating while high
vck ckr 0 pulse(0 {vdd} 50n 100p 100p 49.9n 100n)
rck ckr clk 100

vzl zlr 0 dc 0
vzz zzr 0 dc {vdd}
rzl zlr zlo 1k
rzz zzr zhi 1k

* ---------------------------------------------------------------------------
* Threshold ramps, 4 mV a strobe, one 7.5 us segment for each common mode
* ---------------------------------------------------------------------------
vcm cm 0 pwl(0 {cm_low} 7.5u {cm_low} 7.501u {cm_mid} 15u {cm_mid} 15.001u {cm_high})

vdh dh 0 pwl(0 -25m 7.5u 275m 7.501u -25m 15u 275m 15.001u -25m 22.5u 275m)
vdl dl 0 pwl(0 -275m 7.5u 25m 7.501u -275m 15u 25m 15.001u -275m 22.5u 25m)
vdz dz0 0 pwl(0 -150m 7.5u 150m 7.501u -150m 15u 150m 15.001u -150m 22.5u 150m)

* The square wave vd5 is off for the ramps and gives the delay run its
* 5 mV overdrive, on the zero-threshold copy whose own offset is known.
vd5 dz dz0 pulse(0 0 10n 100p 100p 99.9n 200n)

* OTA-like sources, so that the comparators' own kickback moves the inputs
bhp hpr 0 v=v(cm)+v(dh)/2
bhn hnr 0 v=v(cm)-v(dh)/2
blp lpr 0 v=v(cm)+v(dl)/2
bln lnr 0 v=v(cm)-v(dl)/2
bzp zpr 0 v=v(cm)+v(dz)/2
bzn znr 0 v=v(cm)-v(dz)/2
rhp hpr hp 200
rhn hnr hn 200
rlp lpr lp 200
rln lnr ln 200
rzp zpr zp 200
rzn znr zn 200
chp hp 0 1p
chn hn 0 1p
clp lp 0 1p
cln ln 0 1p
czp zp 0 1p
czn zn 0 1p

* ---------------------------------------------------------------------------
* Comparators, wired as comp_hi and comp_lo in the macro
* ---------------------------------------------------------------------------
xhi hp hn refp refn zlo clk qh qhb vddh 0 comparator
xlo lp ln refn refp zlo clk ql qlb vddl 0 comparator
xze zp zn refp refn zhi clk qz qzb vddz 0 comparator

* The step limit is 1 ns: with 2 ns a run at the fast corner stopped with
* "Timestep too small" on refp.
.tran 0.05n 22.5u 0 1n

.control
set noaskquit
run

* ---------------------------------------------------------------------------
* Thresholds
* ---------------------------------------------------------------------------
* The threshold is the ramp value at the first strobe that flips q, less
* half a step. Each segment starts below threshold, so q is low after its
* first strobe. The ramps span 150 mV either side of the ideal threshold,
* beyond the 125 mV that redundancy absorbs. A comparator that does not flip
* within its segment is printed at +-999 mV, beyond its ramp; one that does
* not flip in the last segment fails its measure and the run.
meas tran t_hi_low  when v(qh)=0.5 rise=1 td=0.1u
meas tran t_hi_mid  when v(qh)=0.5 rise=1 td=7.6u
meas tran t_hi_high when v(qh)=0.5 rise=1 td=15.1u
meas tran t_lo_low  when v(ql)=0.5 rise=1 td=0.1u
meas tran t_lo_mid  when v(ql)=0.5 rise=1 td=7.6u
meas tran t_lo_high when v(ql)=0.5 rise=1 td=15.1u
meas tran t_ze_low  when v(qz)=0.5 rise=1 td=0.1u
meas tran t_ze_mid  when v(qz)=0.5 rise=1 td=7.6u
meas tran t_ze_high when v(qz)=0.5 rise=1 td=15.1u

meas tran v_hi_low  find v(dh) at=t_hi_low
meas tran v_hi_mid  find v(dh) at=t_hi_mid
meas tran v_hi_high find v(dh) at=t_hi_high
meas tran v_lo_low  find v(dl) at=t_lo_low
meas tran v_lo_mid  find v(dl) at=t_lo_mid
meas tran v_lo_high find v(dl) at=t_lo_high
meas tran v_ze_low  find v(dz) at=t_ze_low
meas tran v_ze_mid  find v(dz) at=t_ze_mid
meas tran v_ze_high find v(dz) at=t_ze_high

let thr_hi_low_mv  = v_hi_low  * 1000 - 2
let thr_hi_mid_mv  = v_hi_mid  * 1000 - 2
let thr_hi_high_mv = v_hi_high * 1000 - 2
let thr_lo_low_mv  = v_lo_low  * 1000 - 2
let thr_lo_mid_mv  = v_lo_mid  * 1000 - 2
let thr_lo_high_mv = v_lo_high * 1000 - 2
let thr_zero_low_mv  = v_ze_low  * 1000 - 2
let thr_zero_mid_mv  = v_ze_mid  * 1000 - 2
let thr_zero_high_mv = v_ze_high * 1000 - 2

* a flip found in a later segment belongs to no threshold of this one
if t_hi_low > 7.5u
  let thr_hi_low_mv = 999
end
if t_hi_mid > 15u
  let thr_hi_mid_mv = 999
end
if t_lo_low > 7.5u
  let thr_lo_low_mv = -999
end
if t_lo_mid > 15u
  let thr_lo_mid_mv = -999
end
if t_ze_low > 7.5u
  let thr_zero_low_mv = 999
end
if t_ze_mid > 15u
  let thr_zero_mid_mv = 999
end

* worst distance from the ideal over the common modes
let hi_err = vector(3)
let hi_err[0] = abs(thr_hi_low_mv - 125)
let hi_err[1] = abs(thr_hi_mid_mv - 125)
let hi_err[2] = abs(thr_hi_high_mv - 125)
let lo_err = vector(3)
let lo_err[0] = abs(thr_lo_low_mv + 125)
let lo_err[1] = abs(thr_lo_mid_mv + 125)
let lo_err[2] = abs(thr_lo_high_mv + 125)
let ze_err = vector(3)
let ze_err[0] = abs(thr_zero_low_mv)
let ze_err[1] = abs(thr_zero_mid_mv)
let ze_err[2] = abs(thr_zero_high_mv)
let thr_hi_err_mv = vecmax(hi_err)
let thr_lo_err_mv = vecmax(lo_err)
let thr_zero_err_mv = vecmax(ze_err)

* ---------------------------------------------------------------------------
* Kickback and power
* ---------------------------------------------------------------------------
* inside the middle segment, away from the common-mode steps
let kick_in = abs(v(hp) - v(hpr))
meas tran kick_in_v max kick_in from=7.7u to=14.9u
let kick_ref = abs(v(refp) - v(refpr))
meas tran kick_ref_v max kick_ref from=7.7u to=14.9u
let kick_in_mv = kick_in_v * 1000
let kick_ref_mv = kick_ref_v * 1000

meas tran ihi avg i(vsuph) from=9u to=13u
meas tran ilo avg i(vsupl) from=9u to=13u
let supply = v(vddh)[0]
let power_uw = -(ihi + ilo) * supply * 1e6

* keep the first run's figures, the delay run opens a new plot
set f_hi_low = "$&thr_hi_low_mv"
set f_hi_mid = "$&thr_hi_mid_mv"
set f_hi_high = "$&thr_hi_high_mv"
set f_lo_low = "$&thr_lo_low_mv"
set f_lo_mid = "$&thr_lo_mid_mv"
set f_lo_high = "$&thr_lo_high_mv"
set f_ze_low = "$&thr_zero_low_mv"
set f_ze_mid = "$&thr_zero_mid_mv"
set f_ze_high = "$&thr_zero_high_mv"
set f_hi_err = "$&thr_hi_err_mv"
set f_lo_err = "$&thr_lo_err_mv"
set f_ze_err = "$&thr_zero_err_mv"
set f_kick_in = "$&kick_in_mv"
set f_kick_ref = "$&kick_ref_mv"
set f_power = "$&power_uw"

* ---------------------------------------------------------------------------
* Delay run, 5 mV either side of the zero threshold at each common mode
* ---------------------------------------------------------------------------
meas tran cm_low  find v(cm) at=3u
meas tran cm_mid  find v(cm) at=11u
meas tran cm_high find v(cm) at=19u
set f_cm_low = "$&cm_low"
set f_cm_mid = "$&cm_mid"
set f_cm_high = "$&cm_high"
let c_low = v_ze_low - 2m
let c_mid = v_ze_mid - 2m
let c_high = v_ze_high - 2m
alter @vcm[pwl] = [ 0 $&cm_low 0.4u $&cm_low 0.401u $&cm_mid 0.8u $&cm_mid 0.801u $&cm_high ]
alter @vdz[pwl] = [ 0 $&c_low 0.4u $&c_low 0.401u $&c_mid 0.8u $&c_mid 0.801u $&c_high ]
alter @vd5[pulse] = [ -5m 5m 10n 100p 100p 99.9n 200n ]
tran 0.05n 1.2u 0 0.5n

* +5 mV at the third strobe of each segment, -5 mV at the fourth
meas tran dq_low   trig v(clk) val=0.5 rise=3  targ v(qz)  val=0.5 rise=1 td=249n
meas tran dqb_low  trig v(clk) val=0.5 rise=4  targ v(qzb) val=0.5 rise=1 td=349n
meas tran dq_mid   trig v(clk) val=0.5 rise=7  targ v(qz)  val=0.5 rise=1 td=649n
meas tran dqb_mid  trig v(clk) val=0.5 rise=8  targ v(qzb) val=0.5 rise=1 td=749n
meas tran dq_high  trig v(clk) val=0.5 rise=11 targ v(qz)  val=0.5 rise=1 td=1049n
meas tran dqb_high trig v(clk) val=0.5 rise=12 targ v(qzb) val=0.5 rise=1 td=1149n
let delays = vector(6)
let delays[0] = dq_low
let delays[1] = dqb_low
let delays[2] = dq_mid
let delays[3] = dqb_mid
let delays[4] = dq_high
let delays[5] = dqb_high
let delay_ns = vecmax(delays) * 1e9

echo "cm_low_v = $f_cm_low"
echo "cm_mid_v = $f_cm_mid"
echo "cm_high_v = $f_cm_high"
echo "thr_hi_low_mv = $f_hi_low"
echo "thr_hi_mid_mv = $f_hi_mid"
echo "thr_hi_high_mv = $f_hi_high"
echo "thr_lo_low_mv = $f_lo_low"
echo "thr_lo_mid_mv = $f_lo_mid"
echo "thr_lo_high_mv = $f_lo_high"
echo "thr_zero_low_mv = $f_ze_low"
echo "thr_zero_mid_mv = $f_ze_mid"
echo "thr_zero_high_mv = $f_ze_high"
echo "thr_hi_err_mv = $f_hi_err"
echo "thr_lo_err_mv = $f_lo_err"
echo "thr_zero_err_mv = $f_ze_err"
echo "delay_ns = $&delay_ns"
echo "power_uw = $f_power"
echo "kick_in_mv = $f_kick_in"
echo "kick_ref_mv = $f_kick_ref"
.endc
.end
