power: supply power of the whole macro in both modes
* ---------------------------------------------------------------------------
* power.sp : supply power over three whole frames a mode
* ---------------------------------------------------------------------------
* The sequencer is its synthesised kit-cell netlist, simulated as
* transistors. Each mode starts from an operating point, is reset for three
* clocks, skips its first frame and averages over frames 1 to 3, from the
* edge that starts c0 of frame 1 (edge 15) to edge 45.
.include ../spice/mdac_pair.spice
.include ../spice/mdac_core.spice
.include ../spice/hawca.spice
.include ../build/rtl/sequencer_gates.spice

.param fast=1
.param period='fast ? 100n : 1u'
.param edge=100p

vdd   vdd 0 {vdd}
vrp   vrp_s 0 0.85
vrn   vrn_s 0 0.35
vcm   vcm_s 0 0.6
rrp   vrp_s vrefp 50
rrn   vrn_s vrefn 50
rcm   vcm_s vcm 50
vinp  vinp_s 0 0.7
vinn  vinn_s 0 0.5
rinp  vinp_s vinp 1k
rinn  vinn_s vinn 1k
vclk  clk_s 0 pulse(0 {vdd} {period} {edge} {edge} {period/2-edge} {period})
rclk  clk_s clk 50
vrst  rst_s 0 pwl(0 0 {3.25*period} 0 {3.25*period+edge} {vdd})
rrst  rst_s rst_n 50
vfast fast 0 {fast*vdd}
vtr0  trim0 0 0
vtr1  trim1 0 0
vtr2  trim2 0 0
vtr3  trim3 0 0

xdut vdd 0 vinp vinn vrefp vrefn vcm clk rst_n fast trim0 trim1 trim2 trim3
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 eoc hawca
cl0 dout0 0 20f
cl1 dout1 0 20f
cl2 dout2 0 20f
cl3 dout3 0 20f
cl4 dout4 0 20f
cl5 dout5 0 20f
cl6 dout6 0 20f
cl7 dout7 0 20f
cl8 eoc 0 20f

.control
save i(vdd) v(vdd)
tran 1n 4.7u 0 2.5n
let p = -v(vdd) * i(vdd)
meas tran fast_w avg p from=1.5u to=4.5u
let fast_mw = fast_w * 1000
print fast_mw
alterparam fast=0
reset
tran 10n 47u 0 25n
let p = -v(vdd) * i(vdd)
meas tran lp_w avg p from=15u to=45u
let lp_mw = lp_w * 1000
print lp_mw
.endc
.end
