seq_cosim : sequencer RTL in d_cosim over two frames
* ---------------------------------------------------------------------------
* seq_cosim.sp : sequencer co-simulation, codes and edge timing
* ---------------------------------------------------------------------------
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/rtl/sequencer_cosim.spice

vsup vdd 0 dc {vdd}

* Clock, 10 MHz, first rise at 100 ns
vclk   clk_s   0 pulse(0 {vdd} 100n 0.2n 0.2n 49.8n 100n)
rclk   clk_s   clk   100

* Reset released at 230 ns, so c0 of the first frame starts at 400 ns
vrst   rst_s   0 pwl(0 0 230n 0 230.2n {vdd})
rrst   rst_s   rst_n 1k
vfast  fast_s  0 dc {vdd}
rfast  fast_s  fast  1k

* Decisions change 2 ns after each clock fall.
* Frame 1 gives D = +1 0 -1 +1 0 0 -1 and B8 = +1 (code 183).
* Frame 2 gives D = -1 +1 0 0 -1 +1 +1 and B8 = -1 (code 94).
* The values in c0 and c9 must be ignored.
vch    ch_s    0 pwl(0 0 452n 0 452.2n {vdd} 652n {vdd} 652.2n 0 852n 0 852.2n {vdd}
+ 952n {vdd} 952.2n 0 1252n 0 1252.2n {vdd} 1352n {vdd} 1352.2n 0 1652n 0 1652.2n {vdd}
+ 1752n {vdd} 1752.2n 0 2052n 0 2052.2n {vdd} 2252n {vdd} 2252.2n 0 2352n 0 2352.2n {vdd})
rch    ch_s    ch    1k
vcl    cl_s    0 pwl(0 0 452n 0 452.2n {vdd} 752n {vdd} 752.2n 0 852n 0 852.2n {vdd}
+ 1152n {vdd} 1152.2n 0 1252n 0 1252.2n {vdd} 1352n {vdd} 1352.2n 0 1652n 0 1652.2n {vdd}
+ 1952n {vdd} 1952.2n 0 2052n 0 2052.2n {vdd} 2252n {vdd} 2252.2n 0 2352n 0 2352.2n {vdd})
rcl    cl_s    cl    1k

xseq clk rst_n fast ch cl amp_a track unity zthr fast_bias
+    dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 eoc vdd 0 sequencer

* Wire estimates
xcw_clk   clk   0 cparasitic c=5f
xcw_rst   rst_n 0 cparasitic c=5f
xcw_fast  fast  0 cparasitic c=5f
xcw_ch    ch    0 cparasitic c=5f
xcw_cl    cl    0 cparasitic c=5f
xcw_amp   amp_a 0 cparasitic c=5f
xcw_track track 0 cparasitic c=5f
xcw_unity unity 0 cparasitic c=5f
xcw_zthr  zthr  0 cparasitic c=5f
xcw_eoc   eoc   0 cparasitic c=5f

.control
save clk amp_a track unity zthr fast_bias eoc vdd
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7
tran 10p 2.5u

* Thresholds
meas tran vsup find v(vdd) at=10n
let half = vsup / 2

* End of conversion
meas tran t_eoc1 when v(eoc)=$&half rise=1
meas tran t_eoc1_fall when v(eoc)=$&half fall=1
meas tran t_eoc2 when v(eoc)=$&half rise=2
meas tran eoc_delay trig v(clk) val=$&half rise=13 targ v(eoc) val=$&half rise=1
let eoc_width = t_eoc1_fall - t_eoc1

* Codes marked by each pulse
let code1 = 0
let code2 = 0
let t_read1 = t_eoc1 + 50n
let t_read2 = t_eoc2 + 50n
let k = 0
let weight = 1
while k < 8
  meas tran bit1 find v(dout$&k) at=$&t_read1
  meas tran bit2 find v(dout$&k) at=$&t_read2
  let code1 = code1 + weight * (bit1 gt half)
  let code2 = code2 + weight * (bit2 gt half)
  let weight = weight * 2
  let k = k + 1
end

* Roles after the clock falls in c0 (450 ns) and c8 (1250 ns)
meas tran amp_a_delay trig v(clk) val=$&half fall=4 targ v(amp_a) val=$&half rise=1
meas tran track_delay trig v(clk) val=$&half fall=12 targ v(track) val=$&half rise=1 td=1200n
meas tran track_reset find v(track) at=200n

let t_eoc1_ns = t_eoc1 / 1n
let t_eoc2_ns = t_eoc2 / 1n
let eoc_width_ns = eoc_width / 1n
let eoc_delay_ps = eoc_delay / 1p
let amp_a_delay_ps = amp_a_delay / 1p
let track_delay_ps = track_delay / 1p
echo "t_eoc1_ns = $&t_eoc1_ns"
echo "dout_code1 = $&code1"
echo "t_eoc2_ns = $&t_eoc2_ns"
echo "dout_code2 = $&code2"
echo "eoc_width_ns = $&eoc_width_ns"
echo "eoc_delay_ps = $&eoc_delay_ps"
echo "amp_a_delay_ps = $&amp_a_delay_ps"
echo "track_delay_ps = $&track_delay_ps"
echo "track_reset = $&track_reset"
.endc
.end
