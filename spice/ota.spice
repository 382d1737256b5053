* ---------------------------------------------------------------------------
* ota.spice : fully differential folded-cascode OTA
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* Booster of one NMOS cascode
* ---------------------------------------------------------------------------
* The folding node and the reference are both lifted by PMOS followers into
* the range of an NMOS pair, which drives the cascode gate. The folding node
* then follows the reference, apart from the booster's own current.
.subckt ota_booster fold ref gate vbp vdd vss

* followers, the reference one at three times the current density to place
* the folding node 30 to 55 mV above the sinks' Vdsat at typ and slow_cold
xf1   lift  fold  vss   vdd  sg13_lv_pmos w=8u   l=0.13u ng=1  as=2.72p  ad=2.72p  ps=16.68u pd=16.68u
xf2   lref  ref   vss   vdd  sg13_lv_pmos w=4u   l=0.13u ng=1  as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u
xf3   lift  vbp   vdd   vdd  sg13_lv_pmos w=8u   l=0.5u  ng=2  as=2.72p  ad=1.52p  ps=17.36u pd=8.76u
xf4   lref  vbp   vdd   vdd  sg13_lv_pmos w=12u  l=0.5u  ng=3  as=2.88p  ad=2.88p  ps=17.44u pd=17.44u

* pair and mirror, about 11 uA in fast mode
xp1   gate  lift  tail  vss  sg13_lv_nmos w=8u   l=0.5u  ng=1  as=2.72p  ad=2.72p  ps=16.68u pd=16.68u
xp2   mir   lref  tail  vss  sg13_lv_nmos w=8u   l=0.5u  ng=1  as=2.72p  ad=2.72p  ps=16.68u pd=16.68u
xp3   gate  mir   vdd   vdd  sg13_lv_pmos w=2u   l=0.5u  ng=1  as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
xp4   mir   mir   vdd   vdd  sg13_lv_pmos w=2u   l=0.5u  ng=1  as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u

* tail, from its own diode
xp5   tail  bt    vss   vss  sg13_lv_nmos w=4u   l=0.5u  ng=1  as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u
xp6   bt    bt    vss   vss  sg13_lv_nmos w=2u   l=0.5u  ng=1  as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
xp7   bt    vbp   vdd   vdd  sg13_lv_pmos w=4u   l=0.5u  ng=1  as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u
.ends

* ---------------------------------------------------------------------------
* Main path, with the cascode gates and folding nodes as pins
* ---------------------------------------------------------------------------
.subckt ota_core inp inn outp outn cmc vbp vbpc foldp foldn gcp gcn vdd vss

* tail, about 270 uA in fast mode, 4 um fingers as in the vbp diode
xmt   tail  vbp  vdd   vdd  sg13_lv_pmos w=200u l=0.5u  ng=50 as=39.2p  ad=38p    ps=227.6u pd=219u

* input pair, wells on the tail to gain headroom at VCMI of 0.3 V
xm1   foldn inp  tail  tail sg13_lv_pmos w=64u  l=0.13u ng=16 as=13.36p ad=12.16p ps=78.68u pd=70.08u
xm2   foldp inn  tail  tail sg13_lv_pmos w=64u  l=0.13u ng=16 as=13.36p ad=12.16p ps=78.68u pd=70.08u

* Each source carries about 1.2 times half the tail, so each sink carries more
* than the whole tail and a cascode keeps about 24 uA at typ while the pair
* steers the whole tail into its folding node.
xm9   srcn  vbp  vdd   vdd  sg13_lv_pmos w=128u l=0.5u  ng=32 as=25.52p ad=24.32p ps=148.8u pd=140.2u
xm10  srcp  vbp  vdd   vdd  sg13_lv_pmos w=128u l=0.5u  ng=32 as=25.52p ad=24.32p ps=148.8u pd=140.2u

* PMOS cascodes, wide for headroom at the +0.25 V edge
xm7   outn  vbpc srcn  vdd  sg13_lv_pmos w=240u l=0.5u  ng=24 as=48.6p  ad=45.6p  ps=269.7u pd=249.1u
xm8   outp  vbpc srcp  vdd  sg13_lv_pmos w=240u l=0.5u  ng=24 as=48.6p  ad=45.6p  ps=269.7u pd=249.1u

* sinks, gate driven by the CMFB, wide to keep Vdsat near 0.1 V at slow_cold
xm3   foldn cmc  vss   vss  sg13_lv_nmos w=160u l=0.5u  ng=32 as=31.9p  ad=30.4p  ps=182.8u pd=172.2u
xm4   foldp cmc  vss   vss  sg13_lv_nmos w=160u l=0.5u  ng=32 as=31.9p  ad=30.4p  ps=182.8u pd=172.2u

* NMOS cascodes, regulated by the boosters
xm5   outn  gcn  foldn vss  sg13_lv_nmos w=160u l=0.2u  ng=32 as=31.9p  ad=30.4p  ps=182.8u pd=172.2u
xm6   outp  gcp  foldp vss  sg13_lv_nmos w=160u l=0.2u  ng=32 as=31.9p  ad=30.4p  ps=182.8u pd=172.2u

* wiring of the drawn cell, from its extraction (design notes 5.15), each
* output's coupling to its folding node and to the source node taken to vss
xcw1  outp  vss  cparasitic c=130f
xcw2  outn  vss  cparasitic c=130f
xcw3  outp  outn cparasitic c=23f
xcw4  foldp vss  cparasitic c=140f
xcw5  foldn vss  cparasitic c=140f
xcw6  gcp   vss  cparasitic c=50f
xcw7  gcn   vss  cparasitic c=50f
.ends

* ---------------------------------------------------------------------------
* OTA
* ---------------------------------------------------------------------------
* vbnc is the folding-node level, from the sink replica of the bias.
.subckt ota inp inn outp outn cmc vbp vbpc vbnc vdd vss
xcore inp  inn  outp outn cmc vbp vbpc foldp foldn gcp gcn vdd vss ota_core
xbn   foldn vbnc gcn vbp vdd vss ota_booster
xbp   foldp vbnc gcp vbp vdd vss ota_booster
.ends
