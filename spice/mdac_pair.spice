* ---------------------------------------------------------------------------
* mdac_pair.spice : flip-around capacitor pair with gain trim
* ---------------------------------------------------------------------------
* C1 (two units) and the halves of C2 are one 0.5 pF unit, an 18.21 um square
* cap_cmim, so that they match. Trim units are 4 fF (1.58 um square), about
* 0.2 % of the gain each. Top plates (PLUS) face the summing node because the
* bottom plate carries the larger parasitic. Gates named *g_p and *g_n come
* from bootstrap drivers referred to the p-side or n-side signal. C1's bottom
* plates are pins, so that a pair whose C1 never leaves the output can be
* wired to it with its switches left on the same node, off.

.subckt mdac_pair xp xn outp outn b1p b1n vinp vinn vrefp vrefn vcmi
+ topcm topamp c1g_p c1g_n c1o_b c2g_p c2g_n c2o_b ving_p ving_n vin_b
+ g2 h1 h1_b h0 h0_b l1 l1_b l0 l0_b
+ trim0 trim1 trim2 trim3 trim0_b trim1_b trim2_b trim3_b vdd vss

* ---------------------------------------------------------------------------
* p side
* ---------------------------------------------------------------------------

* top plate
xtcp   tp  topcm  vcmi vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xtap   tp  topamp xp   vss sg13_lv_nmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xcwtp  tp  vss cparasitic c=20f

* capacitors
xc1ap  tp  b1p  cap_cmim w=18.21u l=18.21u
xc1bp  tp  b1p  cap_cmim w=18.21u l=18.21u
xc2ap  tp  b2ap cap_cmim w=18.21u l=18.21u
xc2bp  tp  b2bp cap_cmim w=18.21u l=18.21u
xcu0p  tp  u0p  cap_cmim w=1.58u l=1.58u
xcu1ap tp  u1p  cap_cmim w=1.58u l=1.58u
xcu1bp tp  u1p  cap_cmim w=1.58u l=1.58u
xcu2ap tp  u2p  cap_cmim w=1.58u l=1.58u
xcu2bp tp  u2p  cap_cmim w=1.58u l=1.58u
xcu2cp tp  u2p  cap_cmim w=1.58u l=1.58u
xcu2dp tp  u2p  cap_cmim w=1.58u l=1.58u
xcu3ap tp  u3p  cap_cmim w=1.58u l=1.58u
xcu3bp tp  u3p  cap_cmim w=1.58u l=1.58u
xcu3cp tp  u3p  cap_cmim w=1.58u l=1.58u
xcu3dp tp  u3p  cap_cmim w=1.58u l=1.58u
xcu3ep tp  u3p  cap_cmim w=1.58u l=1.58u
xcu3fp tp  u3p  cap_cmim w=1.58u l=1.58u
xcu3gp tp  u3p  cap_cmim w=1.58u l=1.58u
xcu3hp tp  u3p  cap_cmim w=1.58u l=1.58u

* C1 bottom plate
xs1op  outp b1p  c1g_p c1o_b vdd vss tgate
xs1ip  vinp b1p  ving_p vin_b vdd vss tgate
xcwb1p b1p  vss cparasitic c=10f

* C2 halves: D = +1 puts both on VREFP, D = 0 one on each, D = -1 both on VREFN
xs2aop outp b2ap c2g_p c2o_b vdd vss tgate
xs2aip vinp b2ap ving_p vin_b vdd vss tgate
xs2arp b2ap h1_b vrefp vdd sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xs2anp b2ap h0   vrefn vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xs2bop outp b2bp c2g_p c2o_b vdd vss tgate
xs2bip vinp b2bp ving_p vin_b vdd vss tgate
xs2brp b2bp l1_b vrefp vdd sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xs2bnp b2bp l0   vrefn vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xcwb2a b2ap vss cparasitic c=10f
xcwb2b b2bp vss cparasitic c=10f

* trim bus: samples and flips with C2, takes VREFN on both sides in gain 2,
* so it adds gain without scaling the reference term
xstop  outp btp  c2g_p c2o_b vdd vss tgate
xstip  vinp btp  ving_p vin_b vdd vss tgate
xstzp  btp  g2   vrefn vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcwbtp btp  vss cparasitic c=10f

* trim selection, static: an unselected unit rests on VREFN
xsu0p  btp  u0p  trim0 trim0_b vdd vss tgate
xsu1p  btp  u1p  trim1 trim1_b vdd vss tgate
xsu2p  btp  u2p  trim2 trim2_b vdd vss tgate
xsu3p  btp  u3p  trim3 trim3_b vdd vss tgate
xzu0p  u0p  trim0_b vrefn vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xzu1p  u1p  trim1_b vrefn vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xzu2p  u2p  trim2_b vrefn vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xzu3p  u3p  trim3_b vrefn vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* ---------------------------------------------------------------------------
* n side, with the DAC levels swapped
* ---------------------------------------------------------------------------

* top plate
xtcn   tn  topcm  vcmi vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xtan   tn  topamp xn   vss sg13_lv_nmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xcwtn  tn  vss cparasitic c=20f

* capacitors
xc1an  tn  b1n  cap_cmim w=18.21u l=18.21u
xc1bn  tn  b1n  cap_cmim w=18.21u l=18.21u
xc2an  tn  b2an cap_cmim w=18.21u l=18.21u
xc2bn  tn  b2bn cap_cmim w=18.21u l=18.21u
xcu0n  tn  u0n  cap_cmim w=1.58u l=1.58u
xcu1an tn  u1n  cap_cmim w=1.58u l=1.58u
xcu1bn tn  u1n  cap_cmim w=1.58u l=1.58u
xcu2an tn  u2n  cap_cmim w=1.58u l=1.58u
xcu2bn tn  u2n  cap_cmim w=1.58u l=1.58u
xcu2cn tn  u2n  cap_cmim w=1.58u l=1.58u
xcu2dn tn  u2n  cap_cmim w=1.58u l=1.58u
xcu3an tn  u3n  cap_cmim w=1.58u l=1.58u
xcu3bn tn  u3n  cap_cmim w=1.58u l=1.58u
xcu3cn tn  u3n  cap_cmim w=1.58u l=1.58u
xcu3dn tn  u3n  cap_cmim w=1.58u l=1.58u
xcu3en tn  u3n  cap_cmim w=1.58u l=1.58u
xcu3fn tn  u3n  cap_cmim w=1.58u l=1.58u
xcu3gn tn  u3n  cap_cmim w=1.58u l=1.58u
xcu3hn tn  u3n  cap_cmim w=1.58u l=1.58u

* C1 bottom plate
xs1on  outn b1n  c1g_n c1o_b vdd vss tgate
xs1in  vinn b1n  ving_n vin_b vdd vss tgate
xcwb1n b1n  vss cparasitic c=10f

* C2 halves
xs2aon outn b2an c2g_n c2o_b vdd vss tgate
xs2ain vinn b2an ving_n vin_b vdd vss tgate
xs2arn b2an h0_b vrefp vdd sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xs2ann b2an h1   vrefn vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xs2bon outn b2bn c2g_n c2o_b vdd vss tgate
xs2bin vinn b2bn ving_n vin_b vdd vss tgate
xs2brn b2bn l0_b vrefp vdd sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xs2bnn b2bn l1   vrefn vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xcwb2c b2an vss cparasitic c=10f
xcwb2d b2bn vss cparasitic c=10f

* trim bus
xston  outn btn  c2g_n c2o_b vdd vss tgate
xstin  vinn btn  ving_n vin_b vdd vss tgate
xstzn  btn  g2   vrefn vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcwbtn btn  vss cparasitic c=10f

* trim selection
xsu0n  btn  u0n  trim0 trim0_b vdd vss tgate
xsu1n  btn  u1n  trim1 trim1_b vdd vss tgate
xsu2n  btn  u2n  trim2 trim2_b vdd vss tgate
xsu3n  btn  u3n  trim3 trim3_b vdd vss tgate
xzu0n  u0n  trim0_b vrefn vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xzu1n  u1n  trim1_b vrefn vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xzu2n  u2n  trim2_b vrefn vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xzu3n  u3n  trim3_b vrefn vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

.ends mdac_pair
