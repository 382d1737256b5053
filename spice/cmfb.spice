* ---------------------------------------------------------------------------
* cmfb.spice : switched-capacitor common-mode feedback
* ---------------------------------------------------------------------------
.subckt cmfb outp outn cmc vocm vbn ph1 ph1_b ph2 ph2_b vdd vss

* sense capacitors, 150 fF, against about 0.6 pF of sink gates on cmc
xcsp  outp cmc  cap_cmim w=10u l=10u
xcsn  outn cmc  cap_cmim w=10u l=10u

* refresh capacitors, 50 fF, a third of the sense pair to keep the ripple small
xcrp  rtp  rbp  cap_cmim w=5.8u l=5.8u
xcrn  rtn  rbn  cap_cmim w=5.8u l=5.8u

* ph1: refresh capacitors across the sense pair
xm1   rtp  ph1   outp vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm2   rtp  ph1_b outp vdd sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm3   rtn  ph1   outn vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm4   rtn  ph1_b outn vdd sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm5   rbp  ph1   cmc  vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm6   rbn  ph1   cmc  vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* ph2: refresh capacitors charged to vocm - vbn
xm7   rtp  ph2   vocm vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm8   rtp  ph2_b vocm vdd sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm9   rtn  ph2   vocm vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm10  rtn  ph2_b vocm vdd sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm11  rbp  ph2   vbn  vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm12  rbn  ph2   vbn  vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
.ends
