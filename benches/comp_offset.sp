comp_offset : comparator thresholds at the output common mode, for the mismatch rows
* ---------------------------------------------------------------------------
* comp_offset.sp : thresholds of comp_hi, comp_lo and the zero threshold
* ---------------------------------------------------------------------------
* The mismatch rows run this deck once a sample. It is the middle segment of
* comp_tran (input common mode VDD/2, 2 mV a strobe) without the other common
* modes and the delay run, so that ten samples cost about one comp_tran run.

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
* Threshold ramps, 2 mV a strobe, 40 mV either side of each ideal threshold
* ---------------------------------------------------------------------------
vdh dh 0 pwl(0 85m 4u 165m)
vdl dl 0 pwl(0 -165m 4u -85m)
vdz dz 0 pwl(0 -40m 4u 40m)

* OTA-like sources about VDD/2, so that kickback moves the inputs
bhp hpr 0 v={vdd/2}+v(dh)/2
bhn hnr 0 v={vdd/2}-v(dh)/2
blp lpr 0 v={vdd/2}+v(dl)/2
bln lnr 0 v={vdd/2}-v(dl)/2
bzp zpr 0 v={vdd/2}+v(dz)/2
bzn znr 0 v={vdd/2}-v(dz)/2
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

* comp_hi and comp_lo wired as in the macro, and comp_hi in zero mode
xhi hp hn refp refn zlo clk qh qhb vddh 0 comparator
xlo lp ln refn refp zlo clk ql qlb vddl 0 comparator
xze zp zn refp refn zhi clk qz qzb vddz 0 comparator

.tran 0.05n 4u 0 2n

.control
set noaskquit
run

* The threshold is the ramp value at the first strobe that flips q, less
* half a step. A threshold outside the ramp fails its measure and the run.
meas tran t_hi when v(qh)=0.5 rise=1 td=0.1u
meas tran t_lo when v(ql)=0.5 rise=1 td=0.1u
meas tran t_ze when v(qz)=0.5 rise=1 td=0.1u
meas tran v_hi find v(dh) at=t_hi
meas tran v_lo find v(dl) at=t_lo
meas tran v_ze find v(dz) at=t_ze

let thr_hi_mv = v_hi*1000 - 1
let thr_lo_mv = v_lo*1000 - 1
let thr_zero_mv = v_ze*1000 - 1
let thr_hi_err_mv = abs(thr_hi_mv - 125)
let thr_lo_err_mv = abs(thr_lo_mv + 125)
let thr_zero_err_mv = abs(thr_zero_mv)
let thr_err_mv = thr_hi_err_mv
if thr_lo_err_mv > thr_hi_err_mv
  let thr_err_mv = thr_lo_err_mv
end

echo "thr_hi_mv = $&thr_hi_mv"
echo "thr_lo_mv = $&thr_lo_mv"
echo "thr_zero_mv = $&thr_zero_mv"
echo "thr_hi_err_mv = $&thr_hi_err_mv"
echo "thr_lo_err_mv = $&thr_lo_err_mv"
echo "thr_zero_err_mv = $&thr_zero_err_mv"
echo "thr_err_mv = $&thr_err_mv"
.endc
.end
