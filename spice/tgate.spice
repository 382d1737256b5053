* ---------------------------------------------------------------------------
* tgate.spice : transmission gate for bottom-plate switches
* ---------------------------------------------------------------------------
.subckt tgate a b en en_b vdd vss

* 5 um NMOS gives about 250 ohm at slow_cold once its gate is bootstrapped
xn a en   b vss sg13_lv_nmos l=0.13u w=5u ng=2 as=1.7p  ad=0.95p ps=11.36u pd=5.76u

* PMOS helps near 0.85 V and cancels part of the NMOS charge injection
xp a en_b b vdd sg13_lv_pmos l=0.13u w=4u ng=2 as=1.36p ad=0.76p ps=9.36u  pd=4.76u

.ends tgate
