bias_op : bias generator with an OTA load in both modes
* ---------------------------------------------------------------------------
* bias_op.sp : bias currents, levels and mode switch
* ---------------------------------------------------------------------------
.param fast=1

vsup  vdd  0 {vdd}
vss   vss  0 0

* fast mode to 20 us, low power to 40 us, then fast again
vf    fast   0 pwl(0 {vdd} 20u {vdd} 20.1u 0 40u 0 40.1u {vdd})
vfb   fast_b 0 pwl(0 0 20u 0 20.1u {vdd} 40u {vdd} 40.1u 0)

* bias supply sensed through its own source
vsb   vddb vdd 0
xb    fast fast_b vcmi vocm vbp vbpc vbnc vbn vddb vss bias

* OTA as the load, inputs at vcmi, sinks on the replica level
vso   vddo vdd 0
xo    vcmi vcmi outp outn vbn vbp vbpc vbnc vddo vss ota
xclp  outp vss cap_cmim w=38.2u l=38.2u
xcln  outn vss cap_cmim w=38.2u l=38.2u

.control
save @n.xb.xmc1.nsg13_lv_nmos[ids] @n.xb.xmc2.nsg13_lv_nmos[ids] @n.xo.xcore.xmt.nsg13_lv_pmos[ids] vsb#branch vso#branch vcmi vocm vbp vbn
tran 10n 60u

let icore = @n.xb.xmc1.nsg13_lv_nmos[ids] + @n.xb.xmc2.nsg13_lv_nmos[ids]
let itail = @n.xo.xcore.xmt.nsg13_lv_pmos[ids]
meas tran core avg icore from=15u to=19u
meas tran tail_f avg itail from=15u to=19u
meas tran tail_l avg itail from=35u to=39u
meas tran bias_f avg i(vsb) from=15u to=19u
meas tran bias_l avg i(vsb) from=35u to=39u
meas tran ota_f avg i(vso) from=15u to=19u
meas tran ota_l avg i(vso) from=35u to=39u
meas tran vcmi avg v(vcmi) from=15u to=19u
meas tran vocm avg v(vocm) from=15u to=19u

* mode switch: last time outside 10 % of the new tail current
* Taken from the samples, so that a tail that never leaves the band gives a
* switch time of zero instead of a failed measure.
let edn = abs(itail - tail_l)/tail_l - 0.1
let eup = abs(itail - tail_f)/tail_f - 0.1
let tdn = vecmax((edn gt 0)*(time gt 20u)*(time lt 39u)*time)
let tup = vecmax((eup gt 0)*(time gt 40u)*time)
if tdn < 20u
  let tdn = 20u
end
if tup < 40u
  let tup = 40u
end

let core_ua = core*1e6
let tail_fast_ua = tail_f*1e6
let tail_lp_ua = tail_l*1e6
let tail_ratio = tail_f/tail_l
let bias_fast_ua = -bias_f*1e6
let bias_lp_ua = -bias_l*1e6
let ota_fast_ua = -ota_f*1e6
let ota_lp_ua = -ota_l*1e6
let switch_down_us = (tdn - 20u)*1e6
let switch_up_us = (tup - 40u)*1e6
echo "core_ua = $&core_ua"
echo "vcmi = $&vcmi"
echo "vocm = $&vocm"
echo "tail_fast_ua = $&tail_fast_ua"
echo "tail_lp_ua = $&tail_lp_ua"
echo "tail_ratio = $&tail_ratio"
echo "bias_fast_ua = $&bias_fast_ua"
echo "bias_lp_ua = $&bias_lp_ua"
echo "ota_fast_ua = $&ota_fast_ua"
echo "ota_lp_ua = $&ota_lp_ua"
echo "switch_down_us = $&switch_down_us"
echo "switch_up_us = $&switch_up_us"
.endc
.end
