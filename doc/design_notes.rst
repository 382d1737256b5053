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

1.8 Loop phase margin at slow_cold (open)
   ``loop`` gives 29 degrees in gain 2 during ph2 in fast mode at slow_cold
   (53 degrees in low-power mode), against 73 degrees at typ, with the
   differential crossover at 44 MHz instead of 129 MHz. The cause has not
   been found. The first crossing of unity loop gain is taken, so a
   pole-zero doublet from the boosted cascodes may also play a part.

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
   The top plates of the sampling capacitors and the inner nodes of off
   switches have no DC path, so the operating point failed, and its
   fallback, a transient operating point, failed as well. With 1 TOhm from
   every node to ground (``rshunt``) it still failed. With 10 GOhm, source
   stepping converges in both modes. The leak moves a held summing node by
   under 0.1 mV in a low-power cycle.

3.2 Time points forced by the co-simulation
   ngspice lowers trtol to 1 when XSPICE devices are present, which doubled
   the time points of a whole-macro run. The decks restore it with
   ``xtrtol=7``. Larger values (30) saved time but gave wrong residues.

3.3 Time step collapse at a clock edge
   Whole-macro runs stopped with "timestep too small" exactly at a CLK edge
   (1.4, 1.5, 1.9, 2.8 us in different runs) when the step into the edge was
   the full step limit. The circuit was quiet, and the step failed to
   converge at every size down to 3e-21 s. It did not happen with the
   synthesised sequencer in place of d_cosim, nor with a 0.5 ns step
   limit. The clock of the whole-macro decks is now a PWL source with points
   1, 0.3 and 0.1 ns ahead of every edge, so that the steps into an edge are
   short while the step limit stays at T/10.

3.4 Run time of the whole macro
   A first whole-macro run took about 500 time points and 21 s a fast
   cycle (gear, reltol 1e-4), so a conv run would have taken over an hour.
   Gear at reltol 1e-3 with a T/10 step limit takes about 6 s a cycle and
   moved the pair gains of a trim run by under 0.03 %. Trapezoidal
   integration was faster again but rang on the reference nodes and
   stopped, and gave wrong codes in the first frames. Even so, 16
   conversions in one transient took about 17 minutes, which with the trim
   search passes the 20 minute limit of a run. conv and sine therefore run
   their frames as two transients side by side, and power runs its two
   modes side by side. The trim search runs on the core with bench roles
   (``hawca/core.py``), four cycles a case instead of a whole frame.

3.5 First conversion after the operating point
   The operating point leaves the OTA at its rails, because the capacitive
   feedback sets no DC level. In the first microsecond VCMI sagged to
   0.06 to 0.17 V and VOCM to 0.47 to 0.51 V, and the first conversion read
   one code off (2 for code 1), and the first two sine frames after it read
   three codes off. The divider that makes VCMI and VOCM drew only 2.4 uA,
   so it took about 2 us to recover. It now draws 12 uA, and each
   whole-macro transient leads with a warm-up frame whose code is dropped.
   The level of VCMI and VOCM under switching load in steady state has not
   been measured.

3.6 Operating point of the loop bench
   With its four loop states in one circuit, ``loop`` shared one gmin and
   source stepping schedule among them, which failed at typ in low-power
   mode and at the slow corners. The transient fallback then froze the
   servo currents in their 1e12 H inductors and ended in nan or on a wrong
   point. Each state now has its own operating point, and the fallback is
   turned off, so a failed operating point fails the run.

3.7 Decisions in low-power mode (open)
   At typ in low-power mode, conv misses by up to 12 codes. The residues
   show that a decision of D = 0 is applied where r = -0.30 V calls for
   D = -1, while the unity hold and the gain-2 steps themselves are right.
   Fast mode converts within one code at typ. The same error appears with
   1 TOhm in place of 10 GOhm from every node to ground, so the shunt is not
   the cause. The cause has not been found yet.
