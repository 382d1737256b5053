startup : bias and OTA start-up from a supply ramp and from a forced zero-current core
* ---------------------------------------------------------------------------
* startup.sp : bias and OTA start-up time, both cases
* ---------------------------------------------------------------------------
.param fast=1

* ---------------------------------------------------------------------------
* Designed OTA supply current of each corner
* ---------------------------------------------------------------------------
* The constant-gm core sets I = 2 (1 - 1/sqrt(K))^2 / (mu Cox (W/L) R^2), so
* the designed current scales as (T/300 K)^1.5 (Rtyp/R)^2 from 520 uA in fast
* mode at typ (OTA tail, sources and boosters), and is an eighth of that in
* low-power mode. R is the kit's rppd of the core (1 um by 30 um) at each
* corner, from a DC run of the kit's model at 0.15 V.
*
*   corner      T (K)    R (kOhm)   scale    fast (uA)   low power (uA)
*   typ         300.15   7.78       1.000    520         65.0
*   slow        358.15   8.64       1.057    550         68.7
*   slow_cold   233.15   8.47       0.578    300         37.6
*   fast        233.15   6.94       0.860    447         55.9
*
* The deck sees the corner only through vdd and the temperature, so the row
* is picked by them: 1.08 V above 30 C is slow, 1.08 V below is slow_cold,
* 1.32 V is fast and anything else is typ. The process comes in through the
* models alone.
.param kmode='fast > 0.5 ? 1 : 0.125'
bdes  design 0 v={kmode}*({vdd} < 1.14 ? (temper > 30 ? 550e-6 : 300e-6) : ({vdd} > 1.26 ? 447e-6 : 520e-6))

* The OTA current is taken from its own vdd pin through a 0 V source.
* Its sinks sit on vbn because the CMFB clocks cannot follow the supply ramp.

* ---------------------------------------------------------------------------
* Case 1: supply ramp from 0 to vdd in 1 us
* ---------------------------------------------------------------------------
vra   vdda   0 pwl(0 0 1u {vdd})
vfa   fasta  0 pwl(0 0 1u {fast*vdd})
vfba  fastba 0 pwl(0 0 1u {(1-fast)*vdd})
xba   fasta fastba vcmia vocma vbpa vbpca vbnca vbna vdda 0 bias
voa   vddoa vdda 0
xoa   vcmia vcmia outpa outna vbna vbpa vbpca vbnca vddoa 0 ota

* ---------------------------------------------------------------------------
* Case 2: supply up, core held at zero current until t = 0
* ---------------------------------------------------------------------------
vrb   vddb   0 {vdd}
vfb   fastb  0 {fast*vdd}
vfbb  fastbb 0 {(1-fast)*vdd}
xbb   fastb fastbb vcmib vocmb vbpb vbpcb vbncb vbnb vddb 0 bias
vob   vddob vddb 0
xob   vcmib vcmib outpb outnb vbnb vbpb vbpcb vbncb vddob 0 ota
.ic v(xbb.vn)=0 v(xbb.vpc)={vdd}

.control
tran 5n 50u
let ia = -i(voa)
let ib = -i(vob)
meas tran ia50 avg ia from=49u to=50u
meas tran ib50 avg ib from=49u to=50u

* last exit from the 10 % band about the value at 50 us
let ea = abs(ia - ia50)/ia50 - 0.1
let eb = abs(ib - ib50)/ib50 - 0.1
meas tran ta when ea=0 cross=last
meas tran tb when eb=0 cross=last
let t_us = ta*1e6
if tb > ta
  let t_us = tb*1e6
end

* a current at 50 us below 80 % of this corner's design fails the figure
meas tran idesign avg v(design) from=49u to=50u
let iratio_a = ia50/idesign
let iratio_b = ib50/idesign
if iratio_a < 0.8 | iratio_b < 0.8
  echo "startup: OTA current at 50 us below 80 % of the design value"
  let t_us = 999
end
let ia_ua = ia50*1e6
let ib_ua = ib50*1e6
let id_ua = idesign*1e6
echo "i_design_ua = $&id_ua"
echo "i_ramp_ua = $&ia_ua"
echo "i_forced_ua = $&ib_ua"
echo "ratio_ramp = $&iratio_a"
echo "ratio_forced = $&iratio_b"
let ta_us = ta*1e6
let tb_us = tb*1e6
echo "t_ramp_us = $&ta_us"
echo "t_forced_us = $&tb_us"
echo "t_us = $&t_us"
.endc
.end
