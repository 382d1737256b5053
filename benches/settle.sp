settle: residue settling of the core with real phases
* ---------------------------------------------------------------------------
* settle.sp : residue settling 40 ns after the switches close
* ---------------------------------------------------------------------------
* The clock runs at 1 MHz so that ph1 holds each step for its final value,
* while the bias stays in fast mode. Roles and decisions come from bench
* sources that change 20 ns after CLK falls, as the sequencer's do. Each
* step takes four cycles: A tracks 0 V, A holds it (the output goes to
* zero), B holds zero while A tracks the step's input, then the step.
.include ../spice/mdac_pair.spice
.include ../spice/mdac_core.spice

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
* the macro's own decoupling of the references
xdrp  vrefp 0 cap_cmim w=36.45u l=36.45u
xdrn  vrefn 0 cap_cmim w=36.45u l=36.45u
* input steps: 0 V, then +0.5 V in cycle 6, 0 V in cycle 8, +0.25 V in
* cycle 10, 0 V in cycle 12, +0.5 V in cycle 14
vinp  vinp_s 0 pwl(0 0.6 6u 0.6 6.001u 0.85 8u 0.85 8.001u 0.6 10u 0.6 10.001u 0.725 12u 0.725 12.001u 0.6 14u 0.6 14.001u 0.85)
vinn  vinn_s 0 pwl(0 0.6 6u 0.6 6.001u 0.35 8u 0.35 8.001u 0.6 10u 0.6 10.001u 0.475 12u 0.475 12.001u 0.6 14u 0.6 14.001u 0.35)
rinp  vinp_s vinp 1k
rinn  vinn_s vinn 1k

* ---------------------------------------------------------------------------
* clock and roles (cycle k starts at k us)
* ---------------------------------------------------------------------------
vclk  clk_s 0 pulse(0 {vdd} {period} {edge} {edge} {period/2-edge} {period})
rclk  clk_s clk 50
* cycles:   1..3 settle-in, 4 5 6 7 step one, 8 9 10 11 step two, 12 13 14 15 step three
* track in 4 6 8 10 12 14, amp_a in 5 7 9 11 13 15, unity in 5 9 13 15
vamp  amp_s  0 pwl(0 0 4.52u 0 4.5201u {vdd} 5.52u {vdd} 5.5201u 0 6.52u 0 6.5201u {vdd} 7.52u {vdd} 7.5201u 0
+ 8.52u 0 8.5201u {vdd} 9.52u {vdd} 9.5201u 0 10.52u 0 10.5201u {vdd} 11.52u {vdd} 11.5201u 0
+ 12.52u 0 12.5201u {vdd} 13.52u {vdd} 13.5201u 0 14.52u 0 14.5201u {vdd})
vtrk  trk_s  0 pwl(0 {vdd} 4.52u {vdd} 4.5201u 0 5.52u 0 5.5201u {vdd} 6.52u {vdd} 6.5201u 0 7.52u 0 7.5201u {vdd}
+ 8.52u {vdd} 8.5201u 0 9.52u 0 9.5201u {vdd} 10.52u {vdd} 10.5201u 0 11.52u 0 11.5201u {vdd}
+ 12.52u {vdd} 12.5201u 0 13.52u 0 13.5201u {vdd} 14.52u {vdd} 14.5201u 0)
vuni  uni_s  0 pwl(0 0 4.52u 0 4.5201u {vdd} 5.52u {vdd} 5.5201u 0 8.52u 0 8.5201u {vdd} 9.52u {vdd} 9.5201u 0
+ 12.52u 0 12.5201u {vdd} 13.52u {vdd} 13.5201u 0 14.52u 0 14.5201u {vdd})
vzth  zthr   0 0
ramp  amp_s amp_a 50
rtrk  trk_s track 50
runi  uni_s unity 50
* decisions: D = +1 in cycles 6, 7, 10 and 14, else D = 0
vch   ch_s   0 pwl(0 0 6u 0 6.0001u {vdd} 8u {vdd} 8.0001u 0 10u 0 10.0001u {vdd} 11u {vdd} 11.0001u 0
+ 14u 0 14.0001u {vdd} 15u {vdd} 15.0001u 0)
vcl   cl_s   0 {vdd}
rch   ch_s ch 50
rcl   cl_s cl 50
vtr   trim0 0 0
vtr1  trim1 0 0
vtr2  trim2 0 0
vtr3  trim3 0 0
vtrb  trim_b 0 {vdd}

* ---------------------------------------------------------------------------
* core, its phases and its loads
* ---------------------------------------------------------------------------
vfast fast_a 0 {fast*vdd}
vfstb fast_b 0 {(1-fast)*vdd}
xbias fast_a fast_b vcmi vocm vbp vbpc vbnc vbn vdd 0 bias
xph   clk ph1 ph1_b ph1e ph1e_b ph2 ph2_b ph2e ph2e_b vdd 0 phasegen
xdec  clk ph1 ph1e ph2 ph2e amp_a track unity zthr ch cl
+ topcm_a topamp_a c1o_a c1o_a_b c2o_a c2o_a_b vin_a vin_a_b g2_a
+ h1_a h1_a_b h0_a h0_a_b l1_a l1_a_b l0_a l0_a_b
+ topcm_b topamp_b c2o_b c2o_b_b g2_b
+ h1_b h1_b_b h0_b h0_b_b l1_b l1_b_b l0_b l0_b_b zero vdd 0 decode
xcore outp outn vinp vinn vrefp vrefn vcmi vocm vbp vbpc vbnc vbn
+ ph1 ph1_b ph2 ph2_b
+ topcm_a topamp_a c1o_a c1o_a_b c2o_a c2o_a_b vin_a vin_a_b g2_a
+ h1_a h1_a_b h0_a h0_a_b l1_a l1_a_b l0_a l0_a_b
+ topcm_b topamp_b c2o_b c2o_b_b g2_b
+ h1_b h1_b_b h0_b h0_b_b l1_b l1_b_b l0_b l0_b_b
+ trim0 trim1 trim2 trim3 trim_b trim_b trim_b trim_b vdd 0 mdac_core
xchi  outp outn vrefp vrefn zero ph2 qh qh_b vdd 0 comparator
xclo  outp outn vrefn vrefp 0    ph2 ql ql_b vdd 0 comparator

* 100 pS from every node to ground lets the operating point converge, as
* in the whole-macro decks; without it the operating point failed at slow.
.option rshunt=1e10
.tran 1n 15.6u 0 10n
.control
save v(outp) v(outn) v(ph1) v(vdd)
run
let vout = v(outp) - v(outn)
let ph1n = v(ph1) / v(vdd)
meas tran t0a when ph1n=0.5 rise=7
meas tran t0b when ph1n=0.5 rise=11
meas tran t0c when ph1n=0.5 rise=15
let ta40 = t0a + 40n
let ta400 = t0a + 400n
let tb40 = t0b + 40n
let tb400 = t0b + 400n
let tc40 = t0c + 40n
let tc400 = t0c + 400n
meas tran va40 find vout at=$&ta40
meas tran va400 find vout at=$&ta400
meas tran vb40 find vout at=$&tb40
meas tran vb400 find vout at=$&tb400
meas tran vc40 find vout at=$&tc40
meas tran vc400 find vout at=$&tc400
let err_a = abs(va40 - va400) * 1000
let err_b = abs(vb40 - vb400) * 1000
let err_c = abs(vc40 - vc400) * 1000
let err_mv = max(err_a, max(err_b, err_c))
print va400 vb400 vc400
print err_a err_b err_c
print err_mv
.endc
.end
