startup : bias start-up from a supply ramp and from zero current, against a kicked reference
* ---------------------------------------------------------------------------
* startup.sp : bias start-up time against a kicked reference
* ---------------------------------------------------------------------------
.param fast=1

* Every case loads its bias with an OTA whose outputs are held at a copy of
* that bias's vocm, because no CMFB runs here. The sinks sit on vbn.

* ---------------------------------------------------------------------------
* Supply ramp from 0 to vdd in 1 us
* ---------------------------------------------------------------------------
vra   vdda   0 pwl(0 0 1u {vdd})
vfa   fasta  0 pwl(0 0 1u {fast*vdd})
vfba  fastba 0 pwl(0 0 1u {(1-fast)*vdd})
xba   fasta fastba vcmia vocma vbpa vbpca vbnca vbna vdda 0 bias
xoa   vcmia vcmia outpa outna vbna vbpa vbpca vbnca vdda 0 ota
epa   outpa 0 vocma 0 1
ena   outna 0 vocma 0 1

* ---------------------------------------------------------------------------
* Supply up, core held at zero current until t = 0
* ---------------------------------------------------------------------------
vrb   vddb   0 {vdd}
vfb   fastb  0 {fast*vdd}
vfbb  fastbb 0 {(1-fast)*vdd}
xbb   fastb fastbb vcmib vocmb vbpb vbpcb vbncb vbnb vddb 0 bias
xob   vcmib vcmib outpb outnb vbnb vbpb vbpcb vbncb vddb 0 ota
epb   outpb 0 vocmb 0 1
enb   outnb 0 vocmb 0 1

* ---------------------------------------------------------------------------
* Kicked reference
* ---------------------------------------------------------------------------
* The core is forced on by the initial condition, and xms3 is disabled in the
* control section (threshold raised by 1.5 V), so that a start-up device that
* never releases cannot feed the reference.
vrk   vddk   0 {vdd}
vfk   fastk  0 {fast*vdd}
vfbk  fastbk 0 {(1-fast)*vdd}
xbk   fastk fastbk vcmik vocmk vbpk vbpck vbnck vbnk vddk 0 bias
xok   vcmik vcmik outpk outnk vbnk vbpk vbpck vbnck vddk 0 ota
epk   outpk 0 vocmk 0 1
enk   outnk 0 vocmk 0 1

.ic v(xbb.vn)=0 v(xbb.vpc)={vdd} v(xbk.vn)={vdd/2} v(xbk.vpc)={vdd/2}

* ---------------------------------------------------------------------------
* Sensing copies for the bias equation
* ---------------------------------------------------------------------------
* the core's rppd at 0.1 V
vsr   sres   0 0.1
xsr   sres   0 0 rppd w=1u l=30u b=0

* two diode copies of xmc1 for the square-law slope in the core's range
isn1  0 sens1 2u
xsn1  sens1 sens1 0 0 sg13_lv_nmos w=16u l=1u ng=16 as=3.34p ad=3.04p ps=24.68u pd=22.08u
isn2  0 sens2 8u
xsn2  sens2 sens2 0 0 sg13_lv_nmos w=16u l=1u ng=16 as=3.34p ad=3.04p ps=24.68u pd=22.08u

.control
save @n.xoa.xcore.xmt.nsg13_lv_pmos[ids] @n.xob.xcore.xmt.nsg13_lv_pmos[ids] @n.xok.xcore.xmt.nsg13_lv_pmos[ids]
save @n.xbk.xmc1.nsg13_lv_nmos[ids] @n.xbk.xms3.nsg13_lv_nmos[ids] vsr#branch sens1 sens2
alter @n.xbk.xms3.nsg13_lv_nmos[delvto]=1.5
tran 5n 20u

let ta_tail = @n.xoa.xcore.xmt.nsg13_lv_pmos[ids]
let tb_tail = @n.xob.xcore.xmt.nsg13_lv_pmos[ids]
let tk_tail = @n.xok.xcore.xmt.nsg13_lv_pmos[ids]
let kick_st = abs(@n.xbk.xms3.nsg13_lv_nmos[ids])
meas tran tail_a avg ta_tail from=18u to=20u
meas tran tail_b avg tb_tail from=18u to=20u
meas tran tail_k avg tk_tail from=18u to=20u
meas tran core_k avg @n.xbk.xmc1.nsg13_lv_nmos[ids] from=18u to=20u
meas tran st_k max kick_st from=0 to=20u

* ---------------------------------------------------------------------------
* Floor from the bias equation
* ---------------------------------------------------------------------------
* I = 2 (1 - 1/sqrt(K))^2 / (mu Cox (W/L) R^2) with K = 4, at this corner
meas tran isr avg vsr#branch from=18u to=20u
meas tran vsn1 avg v(sens1) from=18u to=20u
meas tran vsn2 avg v(sens2) from=18u to=20u
let rcore = 0.1/abs(isr)
let beta = 2*(sqrt(8e-6) - sqrt(2e-6))^2/(vsn2 - vsn1)^2
let core_eq = 2*(1 - 1/sqrt(4))^2/(beta*rcore^2)
let core_floor = core_eq/2

* ---------------------------------------------------------------------------
* Start time against the kicked reference
* ---------------------------------------------------------------------------
* last time outside the 10 % band about the reference's tail current
let ea = abs(ta_tail - tail_k)/tail_k - 0.1
let eb = abs(tb_tail - tail_k)/tail_k - 0.1
let ta = vecmax((ea gt 0)*time)
let tb = vecmax((eb gt 0)*time)
let t_us = ta*1e6
if tb > ta
  let t_us = tb*1e6
end

let ratio_ramp = tail_a/tail_k
let ratio_forced = tail_b/tail_k
if abs(ratio_ramp - 1) > 0.1 | abs(ratio_forced - 1) > 0.1
  echo "startup: a case ends outside the band about the kicked reference"
  let t_us = 999
end
* The tail is held to the core's floor as well, since it mirrors more than one
* core branch in either mode, so that a dead mirror cannot pass as zero against zero.
if core_k < core_floor | tail_k < core_floor
  echo "startup: kicked reference under half of the bias equation"
  let t_us = 999
end

let tail_ramp_ua = tail_a*1e6
let tail_forced_ua = tail_b*1e6
let tail_ref_ua = tail_k*1e6
let core_ref_ua = core_k*1e6
let core_eq_ua = core_eq*1e6
let core_floor_ua = core_floor*1e6
let ref_startup_na = st_k*1e9
let r_core_kohm = rcore*1e-3
let t_ramp_us = ta*1e6
let t_forced_us = tb*1e6
echo "r_core_kohm = $&r_core_kohm"
echo "core_eq_ua = $&core_eq_ua"
echo "core_floor_ua = $&core_floor_ua"
echo "core_ref_ua = $&core_ref_ua"
echo "ref_startup_na = $&ref_startup_na"
echo "tail_ref_ua = $&tail_ref_ua"
echo "tail_ramp_ua = $&tail_ramp_ua"
echo "tail_forced_ua = $&tail_forced_ua"
echo "ratio_ramp = $&ratio_ramp"
echo "ratio_forced = $&ratio_forced"
echo "t_ramp_us = $&t_ramp_us"
echo "t_forced_us = $&t_forced_us"
echo "t_us = $&t_us"
.endc
.end
