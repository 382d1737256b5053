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
xch  vdd  gate ctop ctop sg13_lv_pmos l=0.4u  w=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* 4 um holds cbot within about 0.1 V of ground while ctop charges the gate
xbot cbot hold vss  vss  sg13_lv_nmos l=0.13u w=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* bottom plate to the signal
* A plain switch rather than an NMOS on the boosted gate. It opens as soon as
* en falls, before cbot is grounded, so turn-off draws no charge from sig.
* Its width sets how fast cbot follows sig after the release, the main part
* of the turn-on time at mid-rail and slow_cold.
xsn cbot y    sig vss sg13_lv_nmos l=0.13u w=4u ng=1 as=1.36p ad=1.36p ps=8.68u  pd=8.68u
xsp cbot hold sig vdd sg13_lv_pmos l=0.13u w=8u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u

* edge timing
* The chain is skewed. x falls slowly and y rises slowly, so at turn-on cbot
* is released about 0.2 ns after en rises. At turn-off x rises and y falls
* at once, so xsn opens first and hold then grounds cbot and opens xsp.
* Weak xcp ramps hold up over about 0.2 ns so that gate can follow ctop down
* through xtop when cbot is grounded.
xan  x    en vss vss sg13_lv_nmos l=0.13u w=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xap  x    en vdd vdd sg13_lv_pmos l=0.13u w=1u   ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xbn  y    x  vss vss sg13_lv_nmos l=0.13u w=2u   ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xbp  y    x  vdd vdd sg13_lv_pmos l=0.13u w=1u   ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcn  hold y  vss vss sg13_lv_nmos l=0.13u w=1u   ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcp  hold y  vdd vdd sg13_lv_pmos l=0.13u w=0.7u ng=1 as=0.238p ad=0.238p ps=2.08u pd=2.08u

* boost path while en=1
* 3 um charges the gate from ctop in about 0.2 ns at typ
xtop gate pg ctop ctop sg13_lv_pmos l=0.13u w=3u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u

* gate of xtop
* xkick starts the boost from cbot at 0 V, and xfollow then holds pg on sig
* so xtop never sees more than VDD from gate to source. xpu lets go of pg
* only when mid falls, after cbot is grounded, so that the gate comes down
* with ctop instead of staying boosted over a grounded cbot.
xpu     pg mid  vdd  vdd sg13_lv_pmos l=0.13u w=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xkick   pg en   cbot vss sg13_lv_nmos l=0.13u w=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xfollow pg gate cbot vss sg13_lv_nmos l=0.13u w=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* gate pull-down while en=0
* mid is a NAND of en_b and hold. The cascode xcasc sees at most v(sig)
* from drain to source while the gate is boosted, and mid starts to fall
* only with hold, as cbot is grounded and the gate drops with ctop. xholdb
* keeps mid at vdd while ctop first charges the gate, which would otherwise
* cost 35 mV of boost at slow_cold.
xcasc  gate vdd  mid vss sg13_lv_nmos l=0.4u  w=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xoff   mid  hold low vss sg13_lv_nmos l=0.13u w=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xoffb  low  en_b vss vss sg13_lv_nmos l=0.13u w=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xhold  mid  hold vdd vdd sg13_lv_pmos l=0.13u w=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xholdb mid  en_b vdd vdd sg13_lv_pmos l=0.13u w=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

.ends bootswitch
