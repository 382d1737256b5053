settle: residue settling of the core with real phases
* ---------------------------------------------------------------------------
* settle.sp : residue settling and full-scale reversal of the core
* ---------------------------------------------------------------------------
* The clock runs at 1 MHz so that ph1 holds each step for its final value,
* while the bias follows the mode. Roles and decisions come from bench
* sources that change 20 ns after CLK falls, as the sequencer's do.
.include ../spice/mdac_pair.spice
.include ../spice/mdac_core.spice
.include ../spice/hawca_analog.spice

.param fast=1
.param period=1u
.param edge=100p

* ---------------------------------------------------------------------------
* supplies, references and input
* ---------------------------------------------------------------------------
vdd   vdd 0 {vdd}
vrp   vrp_s 0 0.85
vrn   vrn_s 0 0.35
rrp   vrp_s vrefp 50
rrn   vrn_s vrefn 50

* input steps (cycle k starts at k us)
* 0 V, +0.5 V in 6, 0 V in 8, +0.25 V in 10, 0 V in 12, +0.5 V in 14,
* 0 V in 16, -0.5 V in 18, +0.5 V in 20, -0.5 V in 24
vinp  vinp_s 0 pwl(0 0.6 6u 0.6 6.001u 0.85 8u 0.85 8.001u 0.6 10u 0.6 10.001u 0.725 12u 0.725 12.001u 0.6
+ 14u 0.6 14.001u 0.85 16u 0.85 16.001u 0.6 18u 0.6 18.001u 0.35 20u 0.35 20.001u 0.85 24u 0.85 24.001u 0.35)
vinn  vinn_s 0 pwl(0 0.6 6u 0.6 6.001u 0.35 8u 0.35 8.001u 0.6 10u 0.6 10.001u 0.475 12u 0.475 12.001u 0.6
+ 14u 0.6 14.001u 0.35 16u 0.35 16.001u 0.6 18u 0.6 18.001u 0.85 20u 0.85 20.001u 0.35 24u 0.35 24.001u 0.85)
rinp  vinp_s vinp 1k
rinn  vinn_s vinn 1k

* ---------------------------------------------------------------------------
* clock and roles
* ---------------------------------------------------------------------------
* cycle  roles                    output
*  1-4   A tracks 0 V
*  5     A unity hold of 0 V      0
*  6-7   A tracks, gain 2, D=+1   0 to +0.5 V            step a
*  8-11  same from +0.25 V        0 to 0 V (mid-rail)    step b
* 12-15  A unity hold of +0.5 V   0 to +0.5 V            step c
* 16-19  A unity hold of -0.5 V   0 to -0.5 V            step d
* 20     B gain 2, D=-1           -0.5 V held by B
* 21-23  A tracks, unity hold     -0.5 to +0.5 V         reversal e
* 24     B gain 2, D=+1           +0.5 V held by B
* 25-27  A tracks, unity hold     +0.5 to -0.5 V         reversal f
vclk  clk_s 0 pulse(0 {vdd} {period} {edge} {edge} {period/2-edge} {period})
rclk  clk_s clk 50
vamp  amp_s  0 pwl(0 0 4.52u 0 4.5201u {vdd} 5.52u {vdd} 5.5201u 0 6.52u 0 6.5201u {vdd} 7.52u {vdd} 7.5201u 0
+ 8.52u 0 8.5201u {vdd} 9.52u {vdd} 9.5201u 0 10.52u 0 10.5201u {vdd} 11.52u {vdd} 11.5201u 0
+ 12.52u 0 12.5201u {vdd} 13.52u {vdd} 13.5201u 0 14.52u 0 14.5201u {vdd} 15.52u {vdd} 15.5201u 0
+ 16.52u 0 16.5201u {vdd} 17.52u {vdd} 17.5201u 0 18.52u 0 18.5201u {vdd} 19.52u {vdd} 19.5201u 0
+ 22.52u 0 22.5201u {vdd} 23.52u {vdd} 23.5201u 0 26.52u 0 26.5201u {vdd})
vtrk  trk_s  0 pwl(0 {vdd} 4.52u {vdd} 4.5201u 0 5.52u 0 5.5201u {vdd} 6.52u {vdd} 6.5201u 0 7.52u 0 7.5201u {vdd}
+ 8.52u {vdd} 8.5201u 0 9.52u 0 9.5201u {vdd} 10.52u {vdd} 10.5201u 0 11.52u 0 11.5201u {vdd}
+ 12.52u {vdd} 12.5201u 0 13.52u 0 13.5201u {vdd} 14.52u {vdd} 14.5201u 0 15.52u 0 15.5201u {vdd}
+ 16.52u {vdd} 16.5201u 0 17.52u 0 17.5201u {vdd} 18.52u {vdd} 18.5201u 0 20.52u 0 20.5201u {vdd}
+ 22.52u {vdd} 22.5201u 0 24.52u 0 24.5201u {vdd} 26.52u {vdd} 26.5201u 0)
vuni  uni_s  0 pwl(0 0 4.52u 0 4.5201u {vdd} 5.52u {vdd} 5.5201u 0 8.52u 0 8.5201u {vdd} 9.52u {vdd} 9.5201u 0
+ 12.52u 0 12.5201u {vdd} 13.52u {vdd} 13.5201u 0 14.52u 0 14.5201u {vdd} 15.52u {vdd} 15.5201u 0
+ 16.52u 0 16.5201u {vdd} 17.52u {vdd} 17.5201u 0 18.52u 0 18.5201u {vdd} 19.52u {vdd} 19.5201u 0
+ 22.52u 0 22.5201u {vdd} 23.52u {vdd} 23.5201u 0 26.52u 0 26.5201u {vdd})
vzth  zthr   0 0
ramp  amp_s amp_a 50
rtrk  trk_s track 50
runi  uni_s unity 50

* decisions, each held from a quarter into its cycle until a quarter into
* the next, so that it is settled while the decision latch is open in ph2:
* D = +1 in cycles 6, 10, 15 and 23, D = -1 in 19
vch   ch_s   0 pwl(0 0 6.25u 0 6.2501u {vdd} 7.25u {vdd} 7.2501u 0 10.25u 0 10.2501u {vdd} 11.25u {vdd} 11.2501u 0
+ 15.25u 0 15.2501u {vdd} 16.25u {vdd} 16.2501u 0 23.25u 0 23.2501u {vdd} 24.25u {vdd} 24.2501u 0)
vcl   cl_s   0 pwl(0 {vdd} 19.25u {vdd} 19.2501u 0 20.25u 0 20.2501u {vdd})
rch   ch_s ch 50
rcl   cl_s cl 50
vtr   trim  0 0
vtrb  trim_b 0 {vdd}

* ---------------------------------------------------------------------------
* conversion path
* ---------------------------------------------------------------------------
vfast fast_a 0 {fast*vdd}
vfstb fast_b 0 {(1-fast)*vdd}
xana  clk amp_a track unity zthr fast_a fast_b vinp vinn vrefp vrefn
+ trim trim trim trim trim_b trim_b trim_b trim_b outp outn qh ql ch cl vdd 0 hawca_analog

* Power-on state. The operating point leaves the CMFB capacitors empty, so
* both outputs start at the supply, and the CMFB takes tens of clock
* periods to bring them back (doc/design_notes.rst 4.14). These switches
* hold cmc at vbn, the outputs at vocm and the OTA inputs at vcmi for the
* operating point, where a settled CMFB holds them, and open 1 ns into the
* transient. They take buffered copies of vocm and vcmi, which the OTA
* dragged off their levels when tied to them directly (4.19).
vini  ini 0 pwl(0 1 1n 1 2n 0)
sini1 xana.xcore.cmc xana.vbn  ini 0 sinit
eini1 ini_cm  0 xana.vocm 0 1
eini2 ini_cmi 0 xana.vcmi 0 1
sini2 outp           ini_cm  ini 0 sinit
sini3 outn           ini_cm  ini 0 sinit
sini4 xana.xcore.xp  ini_cmi ini 0 sinit
sini5 xana.xcore.xn  ini_cmi ini 0 sinit
.model sinit sw vt=0.5 vh=0.1 ron=10 roff=1e13

* 100 pS from every node to ground lets the operating point converge, as
* in the whole-macro decks; without it the operating point failed at slow.
* KLU is their solver too. With the default one the deck stopped with
* "Timestep too small" on vrefp at slow in fast mode, 25 us in, each time.
.option rshunt=1e10 klu
.tran 1n 27.6u 0 20n
.control
save v(outp) v(outn) v(xana.ph1) v(vdd) v(xana.vcmi) v(xana.vocm) v(xana.vbp)
run
let vout = v(outp) - v(outn)
let ph1n = v(xana.ph1) / v(vdd)

* steps a to d from a zero output, reversals e and f
meas tran t0a when ph1n=0.5 rise=7
meas tran t0b when ph1n=0.5 rise=11
meas tran t0c when ph1n=0.5 rise=15
meas tran t0d when ph1n=0.5 rise=19
meas tran t0e when ph1n=0.5 rise=23
meas tran t0f when ph1n=0.5 rise=27
let ta40 = t0a + 40n
let ta400 = t0a + 400n
let tb40 = t0b + 40n
let tb400 = t0b + 400n
let tc40 = t0c + 40n
let tc400 = t0c + 400n
let td40 = t0d + 40n
let td400 = t0d + 400n
meas tran va40 find vout at=$&ta40
meas tran va400 find vout at=$&ta400
meas tran vb40 find vout at=$&tb40
meas tran vb400 find vout at=$&tb400
meas tran vc40 find vout at=$&tc40
meas tran vc400 find vout at=$&tc400
meas tran vd40 find vout at=$&td40
meas tran vd400 find vout at=$&td400
let err_a = abs(va40 - va400) * 1000
let err_b = abs(vb40 - vb400) * 1000
let err_c = abs(vc40 - vc400) * 1000
let err_d = abs(vd40 - vd400) * 1000
let err_mv = max(max(err_a, err_b), max(err_c, err_d))

* The reversal is read when the sampling pair would open, 40 ns into ph1 in
* fast mode and 400 ns in low-power mode, against the same unity hold from
* a zero output.
let fastmode = @vfast[dc] / @vdd[dc]
let tread = 400n - 360n * fastmode
let te = t0e + tread
let tf = t0f + tread
let te400 = t0e + 400n
let tf400 = t0f + 400n
meas tran ve find vout at=$&te
meas tran vf find vout at=$&tf
meas tran ve400 find vout at=$&te400
meas tran vf400 find vout at=$&tf400
let rev_e = abs(ve - vc400) * 1000
let rev_f = abs(vf - vd400) * 1000
let rev_mv = max(rev_e, rev_f)

* VCMI and VOCM under the switching load, over the last seven cycles
meas tran vcmi_avg_v avg v(xana.vcmi) from=20u to=27u
meas tran vocm_avg_v avg v(xana.vocm) from=20u to=27u
meas tran vcmi_pp pp v(xana.vcmi) from=20u to=27u
meas tran vocm_pp pp v(xana.vocm) from=20u to=27u
let vcmi_ripple_mv = vcmi_pp * 1000
let vocm_ripple_mv = vocm_pp * 1000

* vbp over each 40 ns window after the switches close
let vbp_mv = v(xana.vbp) * 1000
compose starts values 0 0 0 0 0 0
let starts[0] = t0a
let starts[1] = t0b
let starts[2] = t0c
let starts[3] = t0d
let starts[4] = t0e
let starts[5] = t0f
let vbp_move_mv = 0
let k = 0
while k < 6
  let tw1 = starts[k]
  let tw2 = starts[k] + 40n
  meas tran vbp_pp pp vbp_mv from=$&tw1 to=$&tw2
  if vbp_pp > vbp_move_mv
    let vbp_move_mv = vbp_pp
  end
  let k = k + 1
end

print va400 vb400 vc400 vd400 ve vf ve400 vf400
print vcmi_ripple_mv vocm_ripple_mv
print err_a err_b err_c err_d rev_e rev_f
print err_mv
print rev_mv
print vbp_move_mv
.endc
.end
