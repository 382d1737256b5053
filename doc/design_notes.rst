.. ---------------------------------------------------------------------------
.. design_notes.rst : design failures met and their fixes
.. ---------------------------------------------------------------------------

===================
HAWCA Design Notes
===================

Each note gives a failure met while the first circuit was built, its cause
and its fix. Figures are from schematic runs at the typical corner unless a
corner is named.

1. Amplifier and Bias
=====================

1.1 Folded cascode gain of 36 dB
   The short NMOS devices of the kit have an Early voltage of only 0.6 to
   1.5 V at 0.2 V of drain voltage, so a plain folded cascode gave 36 dB. The
   NMOS cascodes are now regulated by a one-transistor booster, the PMOS
   cascode is 0.6 um long and the input pair is wider.

1.2 Sinks in triode
   The folding node sat at 0.1 V because the NMOS cascode bias was too low.
   The regulated cascodes now hold it at about 0.22 V.

1.3 OTA currents 25 % above the mirror ratio
   The vbp diode had one finger while the OTA sources had 10 um fingers.
   Every vbp device now uses 4 um fingers.

1.4 Output common-mode error of 31 mV
   The vbn replica differed from the sinks by the narrow-width effect, and its
   drain did not follow the folding node. The replica sink was widened to
   1.8 um and given its own booster, which left 7.7 mV in fast mode and
   0.3 mV in low-power mode (``cmfb_tran``).

1.5 Operating point of the loop bench
   A 20 um by 0.5 um booster device stopped the operating point of
   ``ota_ac`` from converging. A 0.3 um length converges at typ, slow_cold
   and fast.

1.6 Gain at full swing at slow_cold (open)
   The booster holds the folding node at 0.32 V when cold, so the lowest
   output is about 0.42 V and the gain at 0.25 V per side falls to 24.5 dB.
   A PMOS follower in front of the booster fixed slow_cold but starved the
   folding node in low-power mode, so it was taken out. The fix is open.

1.7 Bias current at slow_cold (open)
   The constant-gm core gives 275 uA of OTA current at slow_cold, 53 % of
   the designed 520 uA, because the current needed for a constant gm falls
   with temperature and the rppd corner. The ``startup`` bench therefore
   fails its 80 % check there. gm itself is 1.77 mS per side.

2. Switches, Comparator and Decode
=================================

2.1 Bootstrap boost of only 0.8 V
   The pull-up PMOS of the boost control node had its pins in the wrong
   order, so the bootstrap capacitor never charged fully. With the netlist
   fixed the boost is 1.0 V.

2.2 Overvoltage in the bootstrap switch (open)
   While switching, one device pair briefly sees up to 1.40 V (0.15 ns at
   turn-off) and the boost control node up to 1.28 V at turn-on. Holding the
   bottom plate about 0.2 ns longer and shrinking the cascode pull-down
   brought these down from 1.48 V and 1.61 V. The held state sees exactly
   VDD.

2.3 Bootstrap droop at the fast corner (open)
   The held gate droops 27 mV over 8 us at the fast corner, against 0.5 to
   6 mV elsewhere. The leakage path has not been found.

2.4 Comparator hysteresis
   The first SR latch loaded the StrongARM outputs unequally, depending on
   the last decision, so inputs of plus and minus 5 mV gave the same answer.
   Inverters now stand between the StrongARM and a NOR latch.

2.5 Comparator threshold 14 % low
   Strobe kickback into reference taps decoupled by only 100 fF moved the
   threshold to 108 mV. With 600 fF on each tap it measures 124 mV.

3. Whole Macro
==============

3.1 Operating point of the whole macro
   The top plates of the sampling capacitors have no DC path, so the
   operating point failed and fell back to a failing transient one. The
   whole-macro decks set ``rshunt`` to 1 TOhm, which gives each node a DC
   path without a measurable effect on the held charge.

3.2 Time points forced by the co-simulation
   ngspice lowers trtol to 1 when XSPICE devices are present, which doubled
   the time points of a whole-macro run. The decks restore it with
   ``xtrtol=7``.
