* ---------------------------------------------------------------------------
* bootswitch.spice : bootstrapped NMOS gate drive for mid-rail switches
* ---------------------------------------------------------------------------
.subckt bootswitch en en_b sig gate vdd vss

* boot capacitor
* 400 fF against about 70 fF on gate (four tgate NMOS, own devices, wire)
* keeps the boosted Vgs near 0.85 VDD (xcw is a wire estimate to the tgates)
xcb ctop cbot cap_cmim w=16u l=16u
xcw gate vss cparasitic c=10f

* recharge while en=0
* Bulk of the charging PMOS sits on ctop, because ctop rises above vdd.
* Long xch and xcasc cut the subthreshold leakage that droops the held gate.
xch   vdd  gate ctop ctop sg13_lv_pmos l=0.4u  w=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xbot  cbot hold_b vss vss sg13_lv_nmos l=0.13u w=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* bottom-plate release
* xbot lets go of cbot about 0.2 ns after en rises. Released at once, cbot
* was dragged below ground while ctop charged the gate, and pg followed it
* to 1.5 V below vdd.
xdly  en_dly en     vdd vss sg13g2_dlygate4sd1_1
xrel  hold_b en_dly vdd vss sg13g2_inv_1

* boost path while en=1
* 3 um devices charge the gate in about 0.2 ns
xtop  gate pg   ctop ctop sg13_lv_pmos l=0.13u w=3u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xsig  cbot gate sig  vss  sg13_lv_nmos l=0.13u w=3u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u

* gate of xtop
* xkick starts the boost from cbot at 0 V, and xfollow then holds pg on sig
* so xtop never sees more than VDD from gate to source.
xpu     pg en   vdd  vdd sg13_lv_pmos l=0.13u w=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xkick   pg en   cbot vss sg13_lv_nmos l=0.13u w=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xfollow pg gate cbot vss sg13_lv_nmos l=0.13u w=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* gate pull-down while en=0
* xhold keeps the mid node at vdd while gate is boosted, so the cascode
* xcasc sees at most v(sig) from drain to source. At turn-off it briefly
* sees about v(sig) plus a threshold, and xoff is kept small so that mid
* does not fall faster than the gate.
xcasc gate vdd  mid vss sg13_lv_nmos l=0.4u  w=2u   ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xoff  mid  en_b vss vss sg13_lv_nmos l=0.13u w=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xhold mid  en_b vdd vdd sg13_lv_pmos l=0.13u w=2u   ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

.ends bootswitch
