tgate_r : on-resistance of the transmission gate, plain gate drive
* ---------------------------------------------------------------------------
* tgate_r.sp : tgate on-resistance at three signal levels
* ---------------------------------------------------------------------------

vsup vdd 0 dc {vdd}

* one gate per level, 10 uA forced through
vlo alo 0 dc 0.35
vmd amd 0 dc 0.60
vhi ahi 0 dc 0.85
ilo 0 blo dc 10u
imd 0 bmd dc 10u
ihi 0 bhi dc 10u
xlo alo blo vdd 0 vdd 0 tgate
xmd amd bmd vdd 0 vdd 0 tgate
xhi ahi bhi vdd 0 vdd 0 tgate

.control
op
let r035 = (v(blo) - v(alo)) / 10u
let r060 = (v(bmd) - v(amd)) / 10u
let r085 = (v(bhi) - v(ahi)) / 10u
let rmax = r035
if r060 > rmax
  let rmax = r060
end
if r085 > rmax
  let rmax = r085
end
echo "r035_ohm = $&r035"
echo "r060_ohm = $&r060"
echo "r085_ohm = $&r085"
echo "r_ohm = $&rmax"
.endc
.end
