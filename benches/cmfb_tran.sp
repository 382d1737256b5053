cmfb_tran : settled output common mode of the OTA under the switched CMFB
* ---------------------------------------------------------------------------
* cmfb_tran.sp : output common-mode error with both phases running
* ---------------------------------------------------------------------------
.param fast=1
.param tclk='fast > 0.5 ? 100n : 1u'
.param tstop={80*tclk}

vsup  vdd    0 {vdd}
vss   vss    0 0
vf    fast   0 {fast*vdd}
vfb   fast_b 0 {(1-fast)*vdd}

* non-overlapping phases, 1 ns gaps
vp1   ph1    0 pulse(0 {vdd} 1n 0.2n 0.2n {tclk/2-2.4n} {tclk})
vp1b  ph1_b  0 pulse({vdd} 0 1n 0.2n 0.2n {tclk/2-2.4n} {tclk})
vp2   ph2    0 pulse(0 {vdd} {tclk/2+1n} 0.2n 0.2n {tclk/2-2.4n} {tclk})
vp2b  ph2_b  0 pulse({vdd} 0 {tclk/2+1n} 0.2n 0.2n {tclk/2-2.4n} {tclk})

* ---------------------------------------------------------------------------
* Device under test
* ---------------------------------------------------------------------------
xb    fast fast_b vcmi vocm vbp vbpc vbnc vbn vdd vss bias
xo    inp inn outp outn cmc vbp vbpc vbnc vdd vss ota
xc    outp outn cmc vocm vbn ph1 ph1_b ph2 ph2_b vdd vss cmfb

* sampling load, 2.2 pF per side
xclp  outp vss cap_cmim w=38.2u l=38.2u
xcln  outn vss cap_cmim w=38.2u l=38.2u

* 1 pF feedback with a 50 kOhm DC servo holding 0.25 V of differential output
xcfp  inn outp cap_cmim w=25.7u l=25.7u
xcfn  inp outn cap_cmim w=25.7u l=25.7u
esp   fbp 0 vol='v(outp) - v(vocm) + v(vcmi) - 0.125'
esn   fbn 0 vol='v(outn) - v(vocm) + v(vcmi) + 0.125'
xrfp  fbp inn vss rppd w=0.5u l=96u b=0
xrfn  fbn inp vss rppd w=0.5u l=96u b=0

.tran 1n {tstop}

* last two clock periods
.meas tran vcm_out  avg par('(v(outp) + v(outn))/2') from={tstop-2*tclk} to={tstop}
.meas tran vocm_ref avg v(vocm) from={tstop-2*tclk} to={tstop}
.meas tran vcm_pp   pp  par('(v(outp) + v(outn))/2') from={tstop-2*tclk} to={tstop}
.meas tran vcm_err_mv    param='(vcm_out - vocm_ref)*1e3'
.meas tran vcm_ripple_mv param='vcm_pp*1e3'
.end
