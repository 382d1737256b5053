* ---------------------------------------------------------------------------
* ota.spice : fully differential folded-cascode OTA
* ---------------------------------------------------------------------------
.subckt ota inp inn outp outn cmc vbp vbpc vbnc vdd vss

* tail, about 270 uA in fast mode, 4 um fingers as in the vbp diode
xmt   tail  vbp  vdd   vdd  sg13_lv_pmos w=200u l=0.5u  ng=50 as=39.2p ad=38p   ps=227.6u pd=219u

* input pair, wells on the tail to gain headroom at VCMI of 0.3 V
xm1   foldn inp  tail  tail sg13_lv_pmos w=64u  l=0.13u ng=16 as=13.36p ad=12.16p ps=78.68u pd=70.08u
xm2   foldp inn  tail  tail sg13_lv_pmos w=64u  l=0.13u ng=16 as=13.36p ad=12.16p ps=78.68u pd=70.08u

* output sinks, gate driven by the CMFB
xm3   foldn cmc  vss   vss  sg13_lv_nmos w=60u  l=0.5u  ng=12 as=12.9p ad=11.4p ps=75.16u pd=64.56u
xm4   foldp cmc  vss   vss  sg13_lv_nmos w=60u  l=0.5u  ng=12 as=12.9p ad=11.4p ps=75.16u pd=64.56u

* NMOS cascodes, regulated, so vbnc is left unconnected here
xm5   outn  gcn  foldn vss  sg13_lv_nmos w=40u  l=0.2u  ng=8  as=9.1p  ad=7.6p  ps=53.64u pd=43.04u
xm6   outp  gcp  foldp vss  sg13_lv_nmos w=40u  l=0.2u  ng=8  as=9.1p  ad=7.6p  ps=53.64u pd=43.04u

* The NMOS cascodes are regulated because the kit's short NMOS give only about 1 V of
* Early voltage at 0.2 V, which held the plain folded cascode near 36 dB.
* Each booster holds its folding node at its own Vgs, about 0.22 V.
xm11  gcn   foldn vss  vss  sg13_lv_nmos w=20u l=0.3u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
xm12  gcp   foldp vss  vss  sg13_lv_nmos w=20u l=0.3u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
xm13  gcn   vbp  vdd   vdd  sg13_lv_pmos w=4u   l=1u    ng=1  as=1.36p ad=1.36p ps=8.68u  pd=8.68u
xm14  gcp   vbp  vdd   vdd  sg13_lv_pmos w=4u   l=1u    ng=1  as=1.36p ad=1.36p ps=8.68u  pd=8.68u

* PMOS cascodes
xm7   outn  vbpc srcn  vdd  sg13_lv_pmos w=80u  l=0.6u  ng=8  as=18.2p ad=15.2p ps=103.6u pd=83.04u
xm8   outp  vbpc srcp  vdd  sg13_lv_pmos w=80u  l=0.6u  ng=8  as=18.2p ad=15.2p ps=103.6u pd=83.04u

* PMOS sources, about 130 uA each in fast mode
xm9   srcn  vbp  vdd   vdd  sg13_lv_pmos w=100u l=0.5u  ng=25 as=19.6p ad=19.6p ps=113.8u pd=113.8u
xm10  srcp  vbp  vdd   vdd  sg13_lv_pmos w=100u l=0.5u  ng=25 as=19.6p ad=19.6p ps=113.8u pd=113.8u

* wire estimates on the outputs and folding nodes
xcw1  outp  vss cparasitic c=10f
xcw2  outn  vss cparasitic c=10f
xcw3  foldp vss cparasitic c=5f
xcw4  foldn vss cparasitic c=5f
.ends
