* ---------------------------------------------------------------------------
* bias.spice : constant-gm bias, mode legs and reference levels
* ---------------------------------------------------------------------------
.subckt bias fast fast_b vcmi vocm vbp vbpc vbnc vbn vdd vss

* ---------------------------------------------------------------------------
* Constant-gm core
* ---------------------------------------------------------------------------
* 8 uA a branch, NMOS ratio 4 in moderate inversion
xmc1  vn   vn   vss  vss  sg13_lv_nmos w=16u l=1u ng=16 as=3.34p  ad=3.04p  ps=24.68u pd=22.08u
xmc2  vpc  vn   rs   vss  sg13_lv_nmos w=64u l=1u ng=64 as=12.46p ad=12.16p ps=90.92u pd=88.32u
xmc3  vn   vpc  vdd  vdd  sg13_lv_pmos w=8u  l=1u ng=8  as=1.82p  ad=1.52p  ps=13.64u pd=11.04u
xmc4  vpc  vpc  vdd  vdd  sg13_lv_pmos w=8u  l=1u ng=8  as=1.82p  ad=1.52p  ps=13.64u pd=11.04u
xrc   rs   vss  vss  rppd w=1u l=30u b=0

* start-up, released once the core conducts
xms1  st   vss  vdd  vdd  sg13_lv_pmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* xms2 has eight times the width of the first circuit. At 1 um it could not
* hold st low against xms1 at ff and ss cold, and xms3 kept feeding the core.
xms2  st   vn   vss  vss  sg13_lv_nmos w=8u    l=1u  ng=8 as=1.82p  ad=1.52p  ps=13.64u pd=11.04u
xms3  vpc  st   vn   vss  sg13_lv_nmos w=1u    l=0.5u ng=1 as=0.34p ad=0.34p  ps=2.68u pd=2.68u

* ---------------------------------------------------------------------------
* Mode legs
* ---------------------------------------------------------------------------
* one unit always on and seven units gated by fast
xml1  vbp  vn   vss  vss  sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xml7  vbp  vng  vss  vss  sg13_lv_nmos w=7u l=1u ng=7 as=1.48p ad=1.48p ps=10.96u pd=10.96u
xmgn  vn   fast   vng vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmgp  vn   fast_b vng vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmgo  vng  fast_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* ---------------------------------------------------------------------------
* OTA bias lines, all ratioed to the vbp diode
* ---------------------------------------------------------------------------
* vbp diode at the density of the OTA sources, about 5 uA in fast mode
xmp0  vbp  vbp  vdd  vdd  sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* vbp moved by 12 to 18 mV within 40 ns of a large step, kicked through the
* tail's Cgd, so it is held to vdd by 2.4 pF
xcd0  vbp  vdd  cap_cmim w=40u l=40u

* vbn from a replica of one OTA sink, at the sinks' current density for
* sources at 1.2 times half the tail. The self-cascode xmn1 runs in weak
* inversion on a ninth of the current, so the replica's drain, vbnc, sits a
* weak-inversion Vgs below vbn and follows the sinks' Vdsat. The OTA holds
* its folding nodes 30 to 55 mV above the sinks' Vdsat, through its boosters.
xmp1  vbn  vbp  vdd  vdd  sg13_lv_pmos w=2u    l=0.5u ng=1 as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
xmp2  vbnc vbp  vdd  vdd  sg13_lv_pmos w=16u   l=0.5u ng=4 as=4.24p  ad=3.04p  ps=26.12u pd=17.52u
xmn1  vbn  vbn  vbnc vss  sg13_lv_nmos w=40u   l=0.5u ng=8 as=9.1p   ad=7.6p   ps=53.64u pd=43.04u
* 14 um would match the sink density; 15.5 um cancels the output common-mode
* error of the replica's lower drain voltage
xmn2  vbnc vbn  vss  vss  sg13_lv_nmos w=15.5u l=0.5u ng=3 as=3.72p  ad=3.72p  ps=22.11u pd=22.11u

* vbpc, stacked so that the sources keep about 0.18 V at typ and 0.15 V at slow_cold
xmn5  vbpc vbn  vss  vss  sg13_lv_nmos w=2u   l=0.5u  ng=1 as=0.68p  ad=0.68p  ps=4.68u pd=4.68u
xmp3  vbpc vbpc px   vdd  sg13_lv_pmos w=1.6u l=0.2u  ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
xmp4  px   vbpc vdd  vdd  sg13_lv_pmos w=1.6u l=1u    ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u

* ---------------------------------------------------------------------------
* Reference levels
* ---------------------------------------------------------------------------
* VDD/4 and VDD/2 from one rppd string, 12 uA at 1.2 V. At 2.4 uA the top
* plates pulled VCMI to 0.1 V after start-up and it took 2 us to recover.
xrd1  vdd  vocm vss  rppd w=0.5u l=96u b=0
xrd2  vocm vcmi vss  rppd w=0.5u l=48u b=0
xrd3  vcmi vmid vss  rppd w=0.5u l=24u b=0
xrd4  vmid vss  vss  rppd w=0.5u l=24u b=0

* vcmi feeds the top-plate switches, so it is held by a large MIM capacitor
xcd1  vcmi vss  cap_cmim w=50u l=50u
xcd2  vocm vss  cap_cmim w=20u l=20u
.ends
