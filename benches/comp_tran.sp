comp_tran : comparator thresholds and decision delay
* ---------------------------------------------------------------------------
* comp_tran.sp : comparator thresholds by slow ramp, delay at 5 mV
* ---------------------------------------------------------------------------

vsup  vdd  0 dc {vdd}
vsupd vddd 0 dc {vdd}

* references and common mode
vrp refpr 0 dc 0.85
vrn refnr 0 dc 0.35
rrp refpr refp 50
rrn refnr refn 50

* 10 MHz strobe, evaluating while high
vck ckr 0 pulse(0 {vdd} 50n 100p 100p 49.9n 100n)
rck ckr clk 100

vzh zhr 0 dc 0
vzz zzr 0 dc {vdd}
rzh zhr zlo 1k
rzz zzr zhi 1k

* ---------------------------------------------------------------------------
* Threshold ramps, 1 mV a strobe
* ---------------------------------------------------------------------------
* Inputs move symmetrically about 0.6 V through an OTA-like source. The
* square wave vd5 is off for the ramps and gives the delay run its
* 5 mV overdrive, on the same instance so that its own offset is known.
vdh dh 0 pwl(0 75m 10u 175m)
vdz dz0 0 pwl(0 -50m 10u 50m)
vd5 dz dz0 pulse(0 0 10n 100p 100p 99.9n 200n)
bhp hpr 0 v=0.6+v(dh)/2
bhn hnr 0 v=0.6-v(dh)/2
bzp zpr 0 v=0.6+v(dz)/2
bzn znr 0 v=0.6-v(dz)/2
rhp hpr hp 200
rhn hnr hn 200
rzp zpr zp 200
rzn znr zn 200
chp hp 0 1p
chn hn 0 1p
czp zp 0 1p
czn zn 0 1p

xhi hp hn refp refn zlo clk qh qhb vdd  0 comparator
xze zp zn refp refn zhi clk qz qzb vddd 0 comparator

.tran 0.05n 10u 0 0.5n

.control
set noaskquit
run

* threshold is the ramp value at the first strobe that flips q
meas tran t_hi when v(qh)=0.6 rise=1 td=300n
meas tran t_ze when v(qz)=0.6 rise=1 td=300n
meas tran vd_hi find v(dh) at=t_hi
meas tran vd_ze find v(dz) at=t_ze
let thr_hi_mv = vd_hi * 1000 - 0.5
let thr_zero_mv = vd_ze * 1000 - 0.5

let kick = abs(v(zp) - v(zpr))
meas tran kick_v max kick from=1u to=9u
let kick_mv = kick_v * 1000

meas tran isup avg i(vsupd) from=1u to=9u
let power_uw = -isup * vecmax(v(vddd)) * 1e6

* keep the first run's figures, the second run opens a new plot
set thr_hi = "$&thr_hi_mv"
set thr_zero = "$&thr_zero_mv"
set power = "$&power_uw"
set kickback = "$&kick_mv"

* delay run, 5 mV either side of the threshold of this instance
let centre = vd_ze - 0.5m
alter @vdz[pwl] = [ 0 $&centre 10u $&centre ]
alter @vd5[pulse] = [ -5m 5m 10n 100p 100p 99.9n 200n ]
tran 0.05n 600n 0 0.5n
meas tran dly_q  trig v(clk) val=0.6 rise=3 targ v(qz)  val=0.6 rise=1 td=250n
meas tran dly_qb trig v(clk) val=0.6 rise=4 targ v(qzb) val=0.6 rise=1 td=350n
let delay_ns = dly_q * 1e9
if dly_qb > dly_q
  let delay_ns = dly_qb * 1e9
end

echo "thr_hi_mv = $thr_hi"
echo "thr_zero_mv = $thr_zero"
echo "delay_ns = $&delay_ns"
echo "power_uw = $power"
echo "kick_mv = $kickback"
.endc
.end
