* ---------------------------------------------------------------------------
* sequencer_cosim.spice : sequencer RTL run by d_cosim with Icarus
* ---------------------------------------------------------------------------
.subckt sequencer clk rst_n fast ch cl amp_a track unity zthr fast_bias
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 eoc vdd vss

* Input bridges
ain [%vd(clk vss) %vd(rst_n vss) %vd(fast vss) %vd(ch vss) %vd(cl vss)]
+   [clk_d rst_n_d fast_d ch_d cl_d] sequencer_in
.model sequencer_in adc_bridge in_low={vdd/2} in_high={vdd/2}
+ rise_delay=20p fall_delay=20p

* RTL
* The delay is set so that the outputs lag CLK as in the synthesised kit
* cells (about 0.28 ns with the bridges and buffers). The nodes follow the
* wrapper's vectors from the most significant bit down.
artl [clk_d rst_n_d fast_d ch_d cl_d]
+    [amp_a_d track_d unity_d zthr_d fast_bias_d
+     dout7_d dout6_d dout5_d dout4_d dout3_d dout2_d dout1_d dout0_d eoc_d] sequencer_rtl
.model sequencer_rtl d_cosim simulation="ivlng"
+ sim_args=["$ROOT/build/rtl/hawca_seq_cosim.vvp"] delay=200p

* Output bridges
aout [amp_a_d track_d unity_d zthr_d fast_bias_d
+     dout0_d dout1_d dout2_d dout3_d dout4_d dout5_d dout6_d dout7_d eoc_d]
+    [%vd(amp_a_a vss) %vd(track_a vss) %vd(unity_a vss) %vd(zthr_a vss) %vd(fast_bias_a vss)
+     %vd(dout0_a vss) %vd(dout1_a vss) %vd(dout2_a vss) %vd(dout3_a vss)
+     %vd(dout4_a vss) %vd(dout5_a vss) %vd(dout6_a vss) %vd(dout7_a vss) %vd(eoc_a vss)]
+    sequencer_out
.model sequencer_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ t_rise=20p t_fall=20p

* Output buffers
xbuf_amp_a     amp_a     amp_a_a     vdd vss sg13g2_buf_1
xbuf_track     track     track_a     vdd vss sg13g2_buf_1
xbuf_unity     unity     unity_a     vdd vss sg13g2_buf_1
xbuf_zthr      zthr      zthr_a      vdd vss sg13g2_buf_1
xbuf_fast_bias fast_bias fast_bias_a vdd vss sg13g2_buf_1
xbuf_dout0     dout0     dout0_a     vdd vss sg13g2_buf_1
xbuf_dout1     dout1     dout1_a     vdd vss sg13g2_buf_1
xbuf_dout2     dout2     dout2_a     vdd vss sg13g2_buf_1
xbuf_dout3     dout3     dout3_a     vdd vss sg13g2_buf_1
xbuf_dout4     dout4     dout4_a     vdd vss sg13g2_buf_1
xbuf_dout5     dout5     dout5_a     vdd vss sg13g2_buf_1
xbuf_dout6     dout6     dout6_a     vdd vss sg13g2_buf_1
xbuf_dout7     dout7     dout7_a     vdd vss sg13g2_buf_1
xbuf_eoc       eoc       eoc_a       vdd vss sg13g2_buf_1

.ends
