.. ---------------------------------------------------------------------------
.. design_notes.rst : design failures met and their fixes
.. ---------------------------------------------------------------------------

===================
HAWCA Design Notes
===================

Each note gives a failure met while the circuits were built, its cause and
its fix. Sections 1 to 3 are the first circuit, whose figures are from
schematic runs at the typical corner unless a corner is named; section 4
is the second circuit.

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

1.6 Gain at full swing at slow_cold (fixed, 4.5)
   The booster holds the folding node at 0.32 V when cold, so the lowest
   output is about 0.42 V and the gain at 0.25 V per side falls to 24.5 dB.
   A PMOS follower in front of the booster fixed slow_cold but starved the
   folding node in low-power mode, so it was taken out. The fix is open.

1.7 Bias current at slow_cold (fixed in the bench, 4.11)
   The constant-gm core gives 275 uA of OTA current at slow_cold, 53 % of
   the designed 520 uA, because the current needed for a constant gm falls
   with temperature and the rppd corner. The ``startup`` bench therefore
   fails its 80 % check there. gm itself is 1.77 mS per side.

1.8 Loop phase margin at slow_cold (fixed, 4.1)
   ``loop`` gives 29 degrees in gain 2 during ph2 in fast mode at slow_cold
   (53 degrees in low-power mode), against 73 degrees at typ, with the
   differential crossover at 44 MHz instead of 129 MHz. The cause has not
   been found. The first crossing of unity loop gain is taken, so a
   pole-zero doublet from the boosted cascodes may also play a part.

2. Switches, Comparator and Decode
==================================

2.1 Bootstrap boost of only 0.8 V
   The pull-up PMOS of the boost control node had its pins in the wrong
   order, so the bootstrap capacitor never charged fully. With the netlist
   fixed the boost is 1.0 V.

2.2 Overvoltage in the bootstrap switch (fixed, 4.8)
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

3.7 Decisions in low-power mode (fixed, 4.8)
   At typ in low-power mode, conv misses by up to 12 codes. The residues
   show that a decision of D = 0 is applied where r = -0.30 V calls for
   D = -1, while the unity hold and the gain-2 steps themselves are right.
   Fast mode converts within one code at typ. The same error appears with
   1 TOhm in place of 10 GOhm from every node to ground, so the shunt is not
   the cause. The cause has not been found yet.

4. Second Circuit
=================

These notes cover the revision R1 to R8 of the architecture's section 8.
Each figure names the bench and corner that gave it; all are schematic
runs (``signoff sim signoff/hawca.toml BENCH``), none is extracted.

4.1 Pair B's C1 switch (R1)
   Pair B's C1 reached the outputs through transmission gates held on at
   plain VDD and VSS. At the output common mode and slow_cold they are
   7.6 to 28 kOhm, a pole near 10 MHz in the feedback factor. C1 of pair B
   is now wired to the outputs with no switch, and pair B keeps the input
   and C1 switches of pair A, held off, so that both pairs carry the same
   parasitics. ``loop`` at slow_cold in fast mode went from 28.9 to 75.8
   degrees with the first OTA.

4.2 Operating point of the loop bench at slow_cold
   With pair B's C1 on the outputs, the operating point of the gain-2 state
   failed at slow_cold. ``benches/loop.sp`` sets a nodeset on the bias's vn
   and vpc, near their levels at typ, and the state converges.

4.3 First trim case not settled
   ``trim`` at slow_cold in fast mode once printed gain_b 2.95 at code 0,
   with three fast cycles before the first case. Cycles in which pair A
   tracks and pair B holds do not settle the core however long they run:
   the first clock edge after the operating point sets pair B's hold and
   lifts the summing nodes about 0.26 V above VCMI, and only the top-plate
   resets of a case bring them back. The core deck therefore settles
   through unmeasured cases of its own roles, at least 1 us of them, which
   repeat the deck's last cases, so that the first measured case follows a
   case like any other. ``trim_place`` holds the gains of code 0 as the
   first case of a deck and as the next within 0.02 %.

4.4 Common mode held at the rails by a slow CMFB
   With the booster-pair OTA of 4.5, its sinks twice as wide, and 20 fF
   refresh capacitors in place of 50 fF, ``settle`` at typ gave 0.31 V
   where 0.50 V was due. Both outputs sat at 1.17 V before the step: the
   operating point leaves them at the rails, and the refresh then took
   about 40 clock periods a time constant, some 40 us at 1 MHz. With the
   50 fF capacitors back, ``settle`` at typ gave 0.15 mV. The refresh
   capacitors act as 1/(f C) on each output, 2 MOhm at 10 MHz, and cost
   about 2.6 dB of that OTA's gain.

4.5 OTA gain at the edges of the swing (R4, open)
   The one-transistor boosters hold the folding nodes at their own Vgs,
   0.32 V at slow_cold, so the NMOS cascodes leave saturation at the
   -0.25 V edge and the gain falls to 24.5 dB (64 dB at mid-swing).
   Three attempts are recorded.

   - First circuit, kept: 64 dB at mid-swing, 24.5 dB at the edge at
     slow_cold.
   - A PMOS follower in front of the same booster fixed slow_cold but
     starved the folding node in low-power mode (note 1.6).
   - A booster of an NMOS pair and mirror, whose folding-node input is
     lifted by a PMOS follower and whose reference is the bias's
     folding-node level lifted by a replica follower; the bias sets that
     level one weak-inversion Vgs below the sink gate, so that it follows
     the sinks' Vdsat. With sinks twice as wide, 0.3 um NMOS cascodes and a
     PMOS source drop near 0.15 V, ``ota_op`` gave (fast and low-power
     mode, dB, mid-swing / worse edge): typ 61.7 / 60.6 and 64.4 / 62.2,
     slow 58.3 / 54.7 and 60.7 / 57.7, slow_cold 63.0 / 61.6 and
     65.6 / 64.3, fast 64.9 / 64.1 and 68.7 / 66.8. ``loop`` gave 64.3
     degrees at typ and 68.1 at slow_cold in fast mode, ``settle`` 0.14 mV
     at typ and 3.33 mV at slow_cold (20.9 mV with the first OTA), and
     ``conv`` 1 code at typ in both modes (in fast mode with the
     capacitive comparator of 4.9). But the whole-macro and core
     decks stopped with "Timestep too small" at random points at typ,
     slow and fast (4.6), and with the tolerances that let them run, a
     low-power core deck at the fast corner had used 18 CPU minutes
     without finishing, against about 2 minutes with the first OTA. A
     run like that cannot be held inside the 20-minute cap of a loaded
     CI machine, so this OTA is not in this version.

   - The booster-pair OTA again (kept on the branch ``ota-booster-pair``,
     with its bench ``booster_loop``). That bench cuts both cascode gates
     with the flip-around and CMFB loops closed. It gave the third
     attempt's booster loops 21 to 38 degrees of margin, crossing at 250 to
     490 MHz in fast mode, so those boosters rang. With a tail diode for
     each booster, 17 uA followers and 300 fF on each cascode gate, the
     booster margin is 62 to 78 degrees at every corner in both modes.
     ``ota_op`` gives the worse edge at 58.4 dB (slow, fast mode) or more
     and mid-swing at 62.4 dB or more, with 0.59 mW and 0.080 mW at typ;
     ``loop`` gives pm 67.9 degrees and cm_pm 73.0 degrees or more; ``conv``
     at typ gives 1 code in both modes. Not taken into this version,
     because its corners were run only before the power-on state of 4.14,
     ``settle`` at slow_cold still started from an unsettled common mode
     (12.9 mV), and its pair difference at typ was 0.11 to 0.13 % with no
     mismatch, against the 0.1 % of ``pair_match``.

   - The fourth attempt again, with the power-on state of 4.14, at every
     corner and mode (kept on the branch ``r4-booster-pair``, whose note
     4.5 holds the full table; schematic, ``signoff sim``, no mismatch
     samples). ``ota_op`` gave 58.4 dB or more at the worse edge and 62.4 dB
     or more at mid-swing, ``loop`` 67.9 to 74.5 degrees, and ``settle`` at
     slow_cold 2.67 mV with a reversal of 54.2 mV. But the reversal rose to
     0.99 mV at typ and failed at fast (1.64 mV and 1.36 mV), the trim at
     typ in low-power mode stopped on "Timestep too small" in the deck and
     its rerun, the pair difference at typ was 0.112 %, and ``conv`` at
     slow_cold missed by 15 and 14 codes: in a warm-up frame comp_hi did not
     flip on a 0.293 V residue, the residues ran to the rail, and the next
     unity hold carried the slow_cold reversal error. The pair difference
     follows the summing-node capacitance (the 384 um input pair's gate or
     a plain 400 fF capacitor alike, core deck at typ). A 96 um input pair
     brought it to 0.044 %, the reversal at fast to 0.67 mV and conv at
     slow_cold in fast mode to 4 codes, with 56.2 dB at the worse edge and
     60.1 dB at mid-swing at slow; its other corners were not run.

   None of these is taken. The booster-pair OTA with the narrow pair is the
   base of the next attempt, once the comparator holds its threshold at
   slow_cold (R3), which the conv misses above lean on.

4.6 Time step collapse with the booster-pair OTA
   With trtol 14 (xtrtol 14 in the whole-macro decks) and the OTA of 4.5,
   runs stopped with "Timestep too small" at random points: the trim's
   core deck at typ in fast mode (on vrefp, step limit a twentieth of the
   clock) and at fast in low-power mode (a fortieth), and the conversion
   decks at typ in fast mode and at slow in both modes. Each failed
   conversion deck ran through when rerun alone with xtrtol 7 (typ fast
   350 s, slow fast 345 s, slow low-power 361 s). The same typ deck also
   ran with xtrtol 14 and half the step limit (284 s) and without KLU
   (329 s), but those were tried on one deck only. The whole-macro decks
   now use xtrtol 7, and the first OTA's saving of about a quarter from 14
   is not taken there. The core deck went the other way: with the first
   OTA back (4.5), a fortieth of the clock with trtol 7 ran the low-power
   trim deck at slow for 20 minutes without finishing, so the core deck
   keeps a twentieth with trtol 14, with which the trim ran at slow_cold in
   both modes.

4.7 Decode cells (R8)
   The decode used 12 kit latches and the kit's gates, 444 MOS, of which
   the kit cells cost most of the macro's simulation time. A hand-written
   10-device latch with both outputs replaces the kit latches, the unity
   product of pair B is gone with its latch, and ``decode`` has 320 MOS.
   ``decode_tran`` at typ and slow_cold gives no functional errors and no
   glitch in the gaps.

4.8 Bootstrap turn-off (R2, note 2.2, note 3.7)
   The output-side bootstrap switches grounded their boost capacitor 0.18 ns
   after turn-off while the gate was still near 1.5 V, and drew 72 to
   110 fC from the outputs just before ph2. In low-power mode the OTA did
   not recover, the output common mode read 0.505 V at the strobe, and
   comp_lo gave D = 0 where -1 was due (note 3.7). The edges are now timed
   apart: at turn-on the plate is released after about 0.2 ns; at turn-off
   the capacitor top is disconnected and the gate pulled down before the
   bottom plate is grounded, and the bottom plate reaches the signal
   through a plain switch that opens before it is grounded, because the
   floating top plate would otherwise put 1.6 to 2.0 V across the top
   switch. ``bootswitch_r`` (typ, slow, slow_cold, fast): charge at
   turn-off 1.52, 0.76, 0.57, 2.24 fC (97 to 109 fC before); largest pair
   voltage 1.262, 1.145, 1.163, 1.375 V; turn-on 0.364, 0.603, 0.868,
   0.248 ns. The boosted gates reach 1.78 to 1.95 V against their bulk,
   above the models' 1.6 V VGB limit, which stays listed.

4.9 Comparator threshold against common mode (R3, open)
   The comparator compares the signal pair at the output common mode with a
   reference pair at the taps of a divider about 0.60 V, so its threshold
   moves with the common mode: 220 mV at 0.54 V and 76 mV at 0.66 V at
   slow_cold. Three attempts are recorded.

   - First circuit, kept. ``comp_tran``, whose ramps now reach 150 mV
     either side of each ideal threshold so that the error is measured,
     gives comp_hi at 0.50 V, VDD/2 and 0.66 V: typ 255, 123, 83 mV; slow
     255, 191, 83 mV; slow_cold beyond 275 mV (no flip on the ramp), 219,
     75 mV; fast 259, 79, 79 mV; comp_lo mirrors it within 8 mV. At each
     corner's own output common mode, VDD/2, the error is 2, 66, 94 and
     46 mV, inside the 125 mV that redundancy absorbs but not inside the
     architecture's 40 mV; at 0.50 V it is 130 mV or more.
   - A capacitive threshold: the residue is sampled on 61 fF per side
     while the strobe is low; when it rises the plates go to ground and a
     7.6 fF capacitor per side swaps from one reference to the other, so
     the threshold is 2 (ct/cs)(VREFP - VREFN), a capacitor ratio.
     ``comp_tran`` gave 122 to 126 mV for both comparators at 0.50 V,
     VDD/2 and 0.66 V at every corner, and 1.67 ns at slow_cold. In the
     core, though, the returning plates drew about 37 fC a side from the
     outputs at the start of every ph1: ``settle`` at typ gave a reversal
     of 2.10 mV (0.42 mV with the first comparator), ``trim`` gave pair
     gains of 2.0014 and 2.0043 at code 0, above 2, where the trim cannot
     reach (1.9957 and 1.9936 with the first comparator), and the trim's
     core deck stopped with "Timestep too small" on vrefp in both modes.
   - The same with the plates shorted to each other instead of grounded,
     so that they draw no common-mode charge: thresholds within 8 mV at
     typ and 18 mV at slow_cold, but the reversal in ``settle`` at typ
     stayed at 2.04 mV, so the charge is not the only cause.

   - Separate tails behind level shifters (kept on the branch
     ``comparator-followers``). The common-mode difference between the
     pairs steered the shared tail current, so each pair gets a clocked
     current source of its own. An NMOS pair has no room for such a tail at
     slow_cold, so NMOS source followers of 0.24 uA move the signal and both
     taps down by one Vgs onto PMOS pairs, which charge two nodes from
     ground, and a StrongARM on those nodes decides. ``comp_tran`` gave
     comp_hi at 0.50 V, VDD/2 and 0.66 V of 121, 125, 133 mV at typ, 113,
     117, 145 mV at slow, 117, 121, 137 mV at slow_cold and 125, 129,
     129 mV at fast, an error of 18.1 mV at worst, and ``comp_offset`` held
     the ten samples to 32.0 mV. But ``conv`` at typ in fast mode missed by
     8 codes (60 for 68) where the first comparator gives 0. The followers
     fall at about 10 mV/ns, so after a large residue step they may not
     have reached the residue at the strobe; that was not checked in the
     core.

   The first comparator stays, because its threshold error is still inside
   what redundancy absorbs at the common modes the core gives at each
   corner, while the capacitive one cost a full-scale reversal about one
   LSB and the follower one wrong codes. The row stays listed. The next
   attempt starts from the fourth, with followers that track a full-scale
   residue step within a fast ph1 at slow_cold.

4.10 Mismatch budgets
   Redundancy holds the residue inside +-VREF as long as each threshold
   stays within VREF/4 = 125 mV of its place; the architecture gives the
   comparators +-40 mV of that, offset included, and the rest to the
   residue's own swing. ``comp_offset`` holds every one of ten fixed-seed
   samples to 40 mV. A trim step is about 0.2 % of gain, and an interstage
   gain error of 0.2 % adds up over eight cycles to about 0.5 LSB at the
   major transition, so ``gain_mismatch`` holds the worse pair to one step
   after trim. Both pairs share one code, so the difference between them
   cannot be trimmed, and ``pair_match`` holds it to half a step, 0.1 %.

4.11 Start-up against each corner's designed current (R6, open at slow)
   ``startup`` held every corner to the typical design current, and the
   constant-gm core gives 53 % of it at slow_cold by design. The deck now
   types in each corner's designed current from the bias equation,
   I = 2 (1 - 1/sqrt(K))^2 / (mu Cox (W/L) R^2), taking mu as T^-1.5 and
   R from the kit's rppd at each corner, which scales as
   (T/300 K)^1.5 (Rtyp/R)^2 from 520 uA at typ in fast mode: 550 uA at
   slow, 300 uA at slow_cold and 447 uA at fast, an eighth of each in
   low-power mode. The deck sees the corner only through its supply and
   temperature, and picks the row by them. The start-up pull-down of the
   bias is eight times wider: at 1 um it could not hold the start node low
   against its pull-up at the fast and cold corners, and kept feeding the
   core. ``startup`` (ratio to design at 50 us, fast mode): typ 0.93,
   slow 0.78, slow_cold 0.90, fast 1.18; low-power mode at slow_cold 0.98
   and at fast 1.32. At slow the current is 22 % under the equation: the
   T^-1.5 mobility or the slow process's own mobility is not what the
   equation takes, which has not been resolved. The row is listed, and the
   exponent is not changed to pass.

4.12 Settling at slow_cold under the revised settle deck (open)
   The revised ``settle`` (R5) steps the gain-2 hold to +0.5 V, the
   mid-rail step and both unity holds, each from a zero output, and adds
   the full-scale reversal. At slow_cold in fast mode the gain-2 step to
   +0.5 V is last to settle: 20.9 mV with the first OTA, 3.33 mV with the
   booster-pair OTA of 4.5, and 2.32 mV with that OTA and the capacitive
   comparator of 4.9, against 2 mV. The reversal has not settled at 40 ns
   there either (57 mV, 2.19 mV and 5.08 mV). In the sign-off run of this
   version, with the first OTA, settle gives 0.75 mV at typ, 2.16 mV at
   slow, 22.9 mV at slow_cold and 0.035 mV at fast, and the reversal
   0.25 mV at typ and 66.5 mV at slow_cold in fast mode.


4.13 Operating point of the loop bench in low-power mode at slow_cold
   The ph2 states of ``loop`` failed their operating point at slow_cold in
   low-power mode, gmin and source stepping both, so pm and cm_pm had no
   figure there. The latch nodesets of the bench were typed as 1.2 V, above
   the 1.08 V supply of that corner. With the nodesets at the supply,
   ``loop`` at typ, slow, slow_cold and fast in both modes gave pm 74.0 to
   80.3 degrees and cm_pm 79.4 to 83.0 degrees (79.96 and 80.45 degrees at
   slow_cold in low-power mode).

4.14 Low-power core decks that crawled
   In the last sign-off run the trim's core deck passed the 20 minute cap in
   low-power mode at slow and fast, which also stopped conv there. A profile
   of the deck at slow showed steps of about 0.25 ns from the first unity
   hold on (4 us), where 50 ns are allowed. Up to then both outputs sat at
   the supply and the OTA inputs near 0.1 V and -0.12 V. The operating point
   leaves the CMFB capacitors empty, so cmc starts near ground, and the
   switched-capacitor CMFB takes about 40 clock periods a time constant to
   recover (4.4), far longer than the three cycles of settling that the deck
   gives in low-power mode. The first unity hold then starts from the rails,
   the folding nodes fall to a few millivolts, the booster gates go below
   ground, and the solver crawls in that state. Which decks crawled
   depended on the tolerances, not on the corner: with vntol at 10 uV the
   deck at slow ran to 4.3 us in 21 s, but the one at typ crawled. The core
   and whole-macro decks now start from the working point: bench switches
   hold cmc at vbn, the outputs at vocm and the OTA inputs at vcmi during
   the operating point and open 1 ns into the transient
   (``hawca/macro.py``, ``power_on``). The low-power trim then ran in about
   3.5 minutes at slow and at fast. The untrimmed gains at code 0 moved by
   up to 0.06 % in fast mode at typ, because the first case no longer
   follows a recovery from the rails, and pair B's gain at slow_cold in
   low-power mode went from 2.0020, above the reach of the trim, to 1.9966.
   The collapse of the folding nodes after a start from the rails is a
   state that the OTA meets at power-up too; it is left to R4 (4.5).

4.15 Solver failures that follow ngspice's output
   With the start of 4.14, the trim's second core deck at slow and at
   slow_cold in fast mode stopped with "Timestep too small" on vrefp. The
   same deck ran through every time with ngspice's stderr sent apart from
   its stdout, and stopped every time with the two joined, as the benches
   run it. A result that depends on where the simulator writes points at
   its own state, not at the circuit. The earlier failures on vrefp (4.6,
   and two trim samples of the last sign-off run) may have the same cause,
   which was not tested. A deck
   that stops this way is now run once more with a step limit 10 % shorter,
   and the rerun is reported in the bench's log (``hawca/macro.py``,
   ``run``). The failing deck at slow ran through on the rerun.

4.16 Settle deck stop at slow and KLU
   ``settle`` at slow in fast mode stopped with "Timestep too small" on
   vrefp 25.0 us into the deck, where the clock rises in the second
   reversal, and did so every time. With KLU, the solver of the
   whole-macro decks, it ran through in 356 s against 383 s for the
   failing run and gave 0.129 mV and 0.085 mV. Halving the step limit or
   raising gmin to 1e-11 also ran through, in 431 s and 419 s, with the
   same figures within 0.003 mV. At slow_cold in fast mode KLU gave 8.95 mV
   and 67.18 mV against 8.81 mV and 67.2 mV without it. The deck now uses
   KLU.

4.17 Pair B's trim gain follows the case before it at slow_cold
   With the OTA before 4.22, the trim deck at slow_cold in fast mode gave
   pair B a gain that was not monotonic in the code. The first case of the
   second core deck read 1.985 to 1.988 and the two after it 1.945 to
   1.955, whichever codes they carried, while pair A's gain rose by 0.004 a
   code throughout. The same held with 0.3 us, 1 us and 3 us of settling
   before the first case (trim bench, scratch runs with SETTLE_TIME
   changed). Those cycles left the summing nodes off their level for the
   first case (4.3, found with the OTA of 4.22); how much of this
   difference came from that was not tested with the earlier OTA. Each
   case after the first follows a gain-2 residue held by pair B, and at
   slow_cold the full-scale reversal has not settled at 40 ns (67 mV, row
   reversal). The likely cause is that settling, which leaves pair B's
   gain about 1.5 % apart with the history of its plates; it has not been
   tested apart. If so, the 1.41 % left after trim and conv's 4 codes
   there share it with the reversal, and the trim units are not at fault.
   No change is made for it here.

4.18 Tolerances of the whole-macro deck
   The xtrtol 14 saving of the review was measured with the first circuit.
   On this circuit one conv transient at typ in fast mode (four frames) took
   211 s with xtrtol 7 and 266 s with 14. At slow_cold in fast mode xtrtol
   14 gave the same codes as 7, but the residues moved by 1 to 2 mV from
   r1 on, where the output is still moving at the sample. Run side by side
   with the deck as it is, vntol 1e-5 with abstol 1e-10 took 234 s against
   241 s. Half the step limit (291 s) and no KLU (327 s) ran under other
   load and were not paired. None is taken. Without the warm-up frame
   the first frame's r0 moved by 0.18 mV at typ, so the warm-up stays.

4.19 Power-on switches that dragged VOCM and VCMI
   The power-on switches of 4.14 tied the outputs to vocm and the OTA
   inputs to vcmi for the operating point. Both are bias outputs of high
   impedance, and with cmc held at vbn the OTA's outputs are not at their
   working level, so the operating point of ``settle`` at typ in fast mode
   held outp, outn and vocm at 1.001 V and vcmi at 0.502 V (design 0.60 V
   and 0.30 V), and converged only by source stepping. The core started
   near its working point only in cmc and in the CMFB capacitors. The
   switches now take copies of vocm and vcmi from unit-gain controlled
   sources, which load neither node. The same operating point then holds
   vocm at 0.6017 V, vcmi at 0.3017 V and outp at 0.6019 V, and converges
   directly. ``settle`` at typ in fast mode gave 0.060 mV and a reversal of
   0.212 mV (0.041 mV and 0.223 mV before), and ``conv`` at slow_cold in
   low-power mode 1 code and a sum error of 1 (3 codes and 7 in the sign-off
   run before, with its 206 read for 203 now read right). Under switching in
   the last seven cycles of that settle run VCMI averaged 0.30169 V with
   69.0 mV peak to peak and VOCM 0.6017 V with 14.7 mV.

4.20 Start-up against a kicked reference (R11)
   ``startup`` read the supply current of an OTA whose outputs were left
   open, with the sinks on vbn and no CMFB. The outputs ran to a rail, so
   the current at 50 us followed the error of the vbn replica rather than
   the bias. It was held to the bias equation typed for each corner
   (4.11), and the deck picked the corner by its supply and temperature.
   At slow in fast mode it read 0.78 of that value, under the 0.8 check.

   The deck now holds the OTA outputs at a copy of vocm from a unit-gain
   controlled source, which loads no bias node, and reads the current of
   the tail device xmt. A third copy of the bias and OTA in the same deck
   is the reference. It is forced on by an initial condition of half the
   supply on vn and vpc, and its xms3 has its threshold raised by 1.5 V
   for the whole run, so that a start-up device that never releases cannot
   feed it. The start time is the last sample at which the supply-ramp or
   the forced-zero case lies outside 10 % of the reference's tail current.
   The deck prints 999 when a case ends outside that band or when the
   reference is under the floor. The floor is half of the bias equation,
   I = 2 (1 - 1/sqrt(K))^2 / (mu Cox (W/L) R^2) with K = 4, and both the
   reference's core branch (xmc1) and its tail must exceed it. R is read
   from a copy of the core's rppd at 0.1 V, and mu Cox (W/L) from the
   square-law slope of two diode copies of xmc1 at 2 uA and 8 uA, so the
   deck needs neither the corner's name nor a designed current.

   The figures below are from ``signoff sim`` of ``startup`` at each
   corner in both modes (schematic, no mismatch), with the booster-pair
   OTA of 4.22 and vbp held to vdd (4.23). Both cases end at the
   reference's tail current to five digits, and xms3 of the reference
   carried no current that the deck could print. The core and its floor
   do not depend on the mode. The 2.4 pF on vbp slowed the start in
   low-power mode, where vbp's diode carries an eighth of the current
   (1.80 us at slow_cold before it).

   ==========  ==========  =========  ===========  =========  =========  ==========
   Corner      Mode        Ramp (us)  Forced (us)  Tail (uA)  Core (uA)  Floor (uA)
   ==========  ==========  =========  ===========  =========  =========  ==========
   typ         fast        1.01       0.28         269.4      8.05       3.04
   typ         low power   2.53       1.29         36.6       8.05       3.04
   slow        fast        1.11       0.34         236.0      7.84       3.43
   slow        low power   2.91       1.56         32.8       7.84       3.43
   slow_cold   fast        1.45       0.53         140.3      4.95       1.67
   slow_cold   low power   4.67       2.94         19.3       4.95       1.67
   fast        fast        0.92       0.23         293.1      7.81       2.46
   fast        low power   2.18       1.11         39.3       7.81       2.46
   ==========  ==========  =========  ===========  =========  =========  ==========

   The deck was also run on scratch copies. With xms2 narrowed to 0.15 um,
   so that xms3 never releases, both cases ended at 2.95 times the
   reference at typ and 3.89 times at fast in fast mode, and the deck
   printed 999. With the reference not kicked, its tail stayed at 0.3 nA
   at slow_cold and the deck printed 999 from the floor. At typ the same
   unkicked core, with xms3 disabled, left the zero state on leakage alone
   within the run.

   The ratio of eight between the modes is now the row ``mode_ratio`` on
   ``tail_ratio`` of ``bias_op``, held to 7 to 9. Fast mode adds seven leg
   units of 1/1 um to the one of low power, and the mirrors run at other
   drain voltages in the two modes. ``bias_op`` gives 7.35 at typ, 7.19 at
   slow, 7.27 at slow_cold and 7.45 at fast (schematic, ``signoff sim``,
   with the OTA of 4.22),
   and the limits allow one leg unit either way. The fault
   ``mode_leg_grounded`` is aimed at this row, and with it ``tail_ratio``
   is 1.00 at every corner. This was run through the faults check of
   ``signoff`` on a scratch configuration that held only ``bias_op`` and
   this row, because the check first reruns the whole clean
   specification. The switch times of ``bias_op`` are now taken from the
   samples. Under the fault the tail never leaves the band, and the
   interpolated measure failed and voided the run at three corners.

4.21 Run time of the sign-off
   The clean-clone sign-off took 68 minutes on 8 cores. signoff ran four
   jobs, and each run of conv and sine split its frames into four
   transients side by side, so up to 16 simulations shared the 8 cores,
   while the block decks and the trim samples after them ran four at a
   time. CPU times were taken one run at a time at typ in fast mode, with
   other simulations on the machine, so they are estimates. The trim
   search took 283 s (its two core decks 110 s and 170 s). A whole-macro
   transient took about 7 s a clock cycle, both for overrange (one
   transient of three frames, 245 s) and for conv (two transients of nine
   frames, 708 s and 717 s), nearly twice the rate of the 211 s of 4.18.
   settle took about 475 s, ota_op 178 s, comp_tran 82 s, loop 24 s,
   startup 11 s, comp_offset 10 s and bootswitch_r 3 s.

   A conv run takes the trim search and then its longest transient, so the
   table below gives its time with the machine to itself and its CPU time
   against the transients that its 16 frames are split into.

   ========== ============ ========== ========
   Transients Frames each  Alone      CPU
   ========== ============ ========== ========
   1          16           1506 s     1506 s
   2          8            946 s      1610 s
   4          4            666 s      1816 s
   8          2            526 s      2229 s
   ========== ============ ========== ========

   One transient passes the 20 minutes of a run, and only eight keep a
   conv run alone under ten minutes, so the demo splits over every core.
   The sign-off starts its eight conv runs first. With two transients and
   four jobs, four conv runs fill the 8 cores and each takes about
   16 minutes, within its limit. With more jobs than four, the conv runs
   would share the cores more thinly and pass the limit. Laid out over
   signoff's job queue, these times give about the same sign-off time as
   the former packing, because the block decks and the ten trim samples
   still run four at a time. The whole sign-off needs about
   24,000 CPU seconds, so 8 cores of this machine cannot finish it in
   under 50 minutes however it is packed.

   A clean-clone ``.ci/run`` of commit 8a680d1, with the OTA of 4.22 and
   this packing, took 4521 s, of which the sign-off of the macro took
   4387 s, with up to two further simulations and a DRC run beside it in
   its first 25 minutes. The eight conv runs took 873 to 958 s each, sine
   840 s, power 463 s and settle 379 to 382 s, so every run kept within its
   20-minute cap, but CI stays over its 45 minutes.

4.22 NMOS cascodes cut off in slewing, and the folding-node level (R9, R10)
   In every large step at slow_cold the booster of the slewing side pulled
   its cascode gate to ground within 2 ns, the NMOS cascode turned off,
   its folding node fell to 8 mV and the output ran to 0.96 V. Each sink
   carried about 265 uA against a 270 uA tail, so a cascode had no current
   left whenever the input pair steered the whole tail into its folding
   node. The one-transistor booster's 4/1 um load, about 1.3 uA there,
   needed about 25 ns to lift the gate again, so ``settle`` at slow_cold
   gave 8.62 mV and the reversal 66.6 mV. The same booster set the folding
   node at its own Vgs, 0.32 V at slow_cold, so the low-edge cascode left
   saturation (4.5) and ``conv`` there missed by 2 codes.

   Each source now carries about 1.2 times half the tail (128 um, 159 uA
   at typ in fast mode), so each sink carries 294 uA and a cascode keeps
   about 24 uA while the pair slews. The boosters are NMOS pairs with a
   mirror load. PMOS followers lift the folding node and the reference,
   vbnc, into the pair's input range, and the pair drives the cascode gate
   from its own 11 uA tail. The gate cannot fall below that tail node,
   about 0.3 V, so a cascode is never held at ground. vbnc comes from the
   bias's replica of one sink, self-cascoded by a wide device in weak
   inversion on a ninth of the replica's current, so it sits a
   weak-inversion Vgs below vbn and follows the sinks' Vdsat. The
   reference follower runs at three times the current density of the
   folding-node follower, which places the folding node about 40 mV above
   that level. The sinks (160 um), NMOS cascodes (160/0.2 um) and PMOS
   cascodes (240/0.5 um) were widened with their currents, and the
   replica's ratio follows the new sink current. The table below gives the
   folding node against the sinks' Vdsat at the -0.25 V edge (a scratch
   copy of ``ota_op`` with the devices' operating points saved, fast mode,
   schematic, before the drawn wiring of 5.15 and the capacitor of 4.23
   were added).

   ==========  ============  ===========  ===================
   Corner      Folding (V)   Vdsat (V)    Cascode Vds (V)
   ==========  ============  ===========  ===================
   typ         0.188         0.133        0.155
   slow        0.192         0.151        0.091
   slow_cold   0.132         0.099        0.149
   fast        0.173         0.110        0.230
   ==========  ============  ===========  ===================

   This OTA is the first of the two versions that this repair allowed, and
   it is kept. It was run through ``ota_op``, ``settle`` and ``conv`` at
   slow_cold before the other corners. The figures below are from
   ``signoff sim`` of each bench (schematic, with the drawn cell's wiring
   of 5.15 on the OTA and vbp held to vdd as in 4.23). The settle error is
   fast mode only, as its row is, and the reversal is given as fast mode /
   low power.

   ==========  =============  =============  ==========  ===========  ======  ========  =========
   Corner      Gain mid (dB)  Worse edge     Settle      Reversal     pm      Booster   CMFB
               fast / LP      fast / LP      (mV)        (mV)         (deg)   pm (deg)  error (mV)
   ==========  =============  =============  ==========  ===========  ======  ========  =========
   typ         55.9 / 58.2    52.8 / 56.4    0.053       0.14 / 0.11  80.3    81.2      2.0
   slow        52.7 / 53.8    43.1 / 51.5    0.217       0.01 / 0.52  80.9    84.4      2.6
   slow_cold   58.1 / 62.2    54.6 / 60.7    0.435       0.02 / 0.06  78.9    79.9      1.1
   fast        59.5 / 64.0    57.5 / 62.1    0.020       0.30 / 0.34  79.4    77.5      1.7
   ==========  =============  =============  ==========  ===========  ======  ========  =========

   A scratch copy of ``settle`` at slow_cold in fast mode saved the
   cascode gates, folding nodes and cascode currents. Within 40 ns of each
   step the gates fell no lower than 0.434 V and ended at 0.556 to
   0.580 V, their levels at rest, and the folding nodes fell no lower than
   75 mV and ended at 132 to 133 mV. In the full-scale steps and the
   reversals the current of one cascode still fell under 1 uA for a
   moment about 4.5 ns after the switches closed, while its gate stayed
   above 0.43 V. That dip was not traced further, because it leaves no
   error that ``settle`` can see.

   ``conv`` at slow_cold gave 1 code in both modes, with a sum error of 1
   and trimmed gain errors of 0.137 % (fast mode) and 0.029 % (low
   power), against 2 codes and 1.01 % before. ``loop`` prints the margin
   of the boosters, cut at both booster inputs in phase and in antiphase
   in each of its four states, and the row ``booster_pm`` holds it to
   45 degrees. The boosters cross at 62 to 117 MHz in fast mode, below the
   main loop's 166 to 273 MHz, so a slow settling doublet remains, and it
   is inside the settle error above. The first booster pairs of 4.5 rang
   at 21 to 38 degrees and crossed at 250 to 490 MHz. The OTA and CMFB draw
   0.813 mW at typ in fast mode in ``ota_op``.

   The worse-edge gain misses its 54 dB row at typ in fast mode and at
   slow. At slow the +0.25 V edge leaves 0.29 V for the PMOS source and
   cascode, and their Vdsat at that corner's currents are 0.174 V and
   0.153 V, so one of them works in triode there whatever the bias of the
   cascode. The sources' Vdsat is set by the vbp diode's density, and
   their current by the margin of R9 above half the tail. The low edge
   at slow has the same squeeze on the NMOS side (0.151 V and 0.137 V).
   At typ the +0.25 V edge is set by the PMOS side as well: a scratch
   ``ota_op`` with the booster pair and mirror at 1 um length raised the
   mid-swing gain from 55.9 to 56.6 dB and the -0.25 V edge from 54.8 to
   56.0 dB, and left the +0.25 V edge at 52.9 dB (fast mode, before the
   drawn wiring), so it was not taken.

4.23 vbp kicked by the tail (finding 21)
   ``settle`` now saves vbp and prints its largest movement within 40 ns
   of each step. With the OTA of 4.22 it moved by 12.1 to 14.9 mV in fast
   mode and 12.3 to 17.6 mV in low-power mode, kicked through the tail's
   Cgd. A 2.4 pF MIM capacitor from vbp to vdd brought it to 4.9 to
   6.8 mV, and the settle and reversal figures of 4.22 are with it. The
   mode switch of ``bias_op`` stays within 1 us: the tail leaves its 10 %
   band 0.49 to 0.83 us after a switch to low power and 0.22 to 0.32 us
   after a switch back (schematic, ``signoff sim``).

4.24 Loop state with no operating point
   In a trial of the one-transistor booster with a wider load, made when
   the second circuit was reviewed, the gain-2 state in ph2 at slow_cold
   had no proper operating point, and ``loop``
   printed its margin as 0 with a crossover of 12 kHz. The deck now checks
   each state's operating point (output common mode within 50 mV of vocm,
   differential output within 50 mV of zero) and its crossover (above
   1 MHz). Where a state fails, it prints no ``pm_deg`` or ``cm_pm_deg``,
   so both rows fail as not measured. A scratch copy with the crossover
   threshold raised above every state's printed no margin and named all
   four states.

4.25 Conversion runs near their cap
   A clean-clone ``.ci/run`` of commit 8bfba96 beside the project ended
   ``SIGNOFF FAIL``: seven of the eight conv runs and the sine run had not
   finished after 20 minutes. An earlier clean clone of the same commit
   passed, with conv runs of 1000 to 1085 s and sine 1131 s, so the runs
   sat within a tenth of their cap. Each run spent its trim search on one
   core deck at a time (388 s of the failed typ run), leaving the second
   core of its share idle, and then ran two whole-macro transients of nine
   frames.

   The trim search now splits the codes of each step over the run's
   transients, one core deck each, and each deck settles the core for its
   own microsecond. conv at typ in fast mode (``signoff sim``, schematic)
   took 1039 s alone: 273 s for the search and 761 and 764 s for the
   transients. At typ in both modes beside a second copy, so that eight
   simulations shared the 8 cores as in the sign-off, the runs took up to
   1091 s (search 280 s, transients 792 to 849 s). The trim gains matched
   those of the single core deck within 0.00002 in both modes.

   xtrtol 14 in the whole-macro decks was tried again. At typ it gave the
   same codes at all 16 inputs in both modes, with transients of 596 to
   666 s against 792 to 849 s beside the same copy. In the clean-clone run
   that followed, conv at slow in fast mode stopped with "Timestep too
   small" 3.53 us into a transient ("cause unrecorded"), as in 4.6, and its
   rerun could not finish within the cap. The decks keep 7.

   A 2.6 us cut of the conv deck at typ in fast mode, run on one thread,
   spent 176 s of 195 s loading the matrix, about 80 % of it in the PSP
   model, over 30,861 iterations at 7,519 time points, of which 1,817 were
   rejected. The macro holds 843 MOS: decode 320, the MDAC core 337,
   phasegen 84, the comparators 62 and the bias 20. Run time therefore
   follows the MOS count and the iterations, and a conv run stays over 10
   minutes alone until both fall.

5. Layout of the MDAC Core
==========================

The MDAC core is drawn by ``layout/mdac_core.py`` (``make layout``). The
top cell mdac_core holds the capacitor array, the switches of both pairs,
the eight bootstrap switches, the CMFB and the OTA, which is drawn as a
cell of its own (5.15) and placed beside the summing-node switches (5.17).
The leaf cells tgate, bootswitch and cmfb are also written as top cells of
their own in ``build/gds/mdac_core.gds``. ``make picture`` draws the core
into ``doc/mdac_core_layout.png``. The figures come
from the kit's two KLayout DRC decks (``ihp-sg13g2.drc`` and
``sg13g2_maximal.drc``, on one thread) and from Magic through ``signoff
extract``, not from a sign-off run of the core's own configuration.

5.1 Trim units under a TopMetal1 sheet
   The kit's cmim PCell at 1.58 um draws TopMetal1 1.26 um wide, under the
   1.64 um of TM1.a, so a trim unit fails DRC on its own. Each trim group
   carries one TopMetal1 sheet over its units instead. The sheet adds about
   0.45 fF a unit, so the four bits extract near 4.45, 8.9, 17.5 and
   34.8 fF against 4, 8, 16 and 32 fF: about 10 % larger steps, still
   monotonic.

5.2 Top-plate wiring
   The summing nodes extract about 88 fF each besides their own plates,
   against the 20 fF that the schematic estimates: 25 fF to the substrate,
   9 to 15 fF to vss and about 45 fF to the other top plates (tp_a to tn_a
   20.2 fF, tp_b to tn_b 20.9 fF, tp_a to tp_b 23.3 fF, tn_a to tn_b
   31.1 fF), mostly in the channels that carry four top-plate tracks side by
   side. Pairs A and B agree within about 1.5 fF and the p and n sides
   within about 3 fF. The loop and settle margins must be taken again with
   these loads before the OTA and switches are drawn.

5.3 Switch cells
   Each leaf cell is one row of the kit's MOS PCells under a channel of
   Metal3 tracks, one track a net. Every source, drain, gate and tie rises
   on its own Metal2 line to its track, and the ports are labelled on their
   tracks with the schematic's pin names. A tie strip runs under every
   group of one kind and bulk, so every N+ area lies within 5 um of a
   substrate tie. The MIMs sit beside the channel. Each cell gave zero
   violations in both decks and matched its schematic in netgen through
   ``signoff extract``. The cells measure as follows.

   ==========  =============  ===  ==============================
   Cell        Size (um)      MOS  MIM
   ==========  =============  ===  ==============================
   tgate       6.80 x 7.56    2    none
   bootswitch  59.50 x 17.20  19   one 16 um square
   cmfb        80.84 x 11.76  12   two 10 um and two 5.8 um squares
   ==========  =============  ===  ==============================

5.4 Gate contacts beside the device
   The kit's MOS PCell draws no gate contact, and at 0.13 um length its
   source and drain stripes are 0.51 um apart, too close for a Metal2 riser
   between them. Each gate is strapped in poly under its device and
   contacted 0.45 um to its left, where the riser has room.

5.5 Via1 pads on the PCell's stripes
   The PCell's Metal1 stripes are 0.16 um wide, narrower than a Via1 with
   its enclosure (V1.c, V1.c1). Each stripe gets a 0.21 um by 0.29 um pad
   at its top end for its riser. A track that serves a single pin is drawn
   1 um long to meet the Metal3 minimum area.

5.6 MIM plates
   A top plate is brought out as the array's dummies are: a TopMetal1 tab
   crosses the edge of the MIM to a Metal5 island 1 um from the bottom
   plate, and a Via4 and Via3 stack takes the island down to its track.
   The bottom plate is taken down the same way under the MIM.

5.7 Bootstrap switch
   The boost capacitor sits at the end of the row beside xtop and xch,
   whose own NWell is tied to ctop, and the devices on gate and cbot are
   grouped next to them. xsp and xsn sit side by side on a 4.1 um sig
   track. Magic gives 5.8 fF of wiring on gate, 10.3 fF on ctop and 16.1 fF
   on cbot inside the cell. The schematic's xcw (10 fF, the gate's wire to
   the tgates) is an ideal element. ``signoff extract`` leaves it out of the
   match, but the lvs check of ``signoff run`` refuses the schematic for
   it, so it must go once the core is drawn, as must the cparasitic loads
   of ``mdac_pair``.

5.8 Mirrored CMFB
   The n half is the mirror image of the p half, capacitors included, and
   each p net shares its track with its n twin. The halves extract the same
   wiring: 9.4 fF on outp and on outn, 15.0 fF on rtp and on rtn, and
   12.5 fF on rbp and on rbn. cmc, which spans both halves, carries
   18.8 fF.

5.9 Core floorplan
   The core's origin is the lower left corner of the MIM of the array's
   first dummy, and its size is given in 5.17. The capacitor array sits in
   the middle. The bottom plates leave it at the top and the top-plate
   buses at the bottom, so the bottom-plate switches are placed over the
   array and the summing-node switches beside the buses, next to the OTA.
   The output wiring is long as a result (5.13). The blocks are placed as
   follows, in um.

   =====================  =============  =============  ===================================
   Block                  Lower left     Upper right    Contents
   =====================  =============  =============  ===================================
   Array and trim         -3.6, -50.6    203.9, 135.9   sections 5.1, 5.2 and 5.6
   Pair B switches        57.0, 138.9    143.3, 159.4   pair_switches
   Pair A switches        57.0, 161.4    143.3, 182.0   pair_switches
   Bootstrap switches     39.6, 184.0    160.6, 255.8   four couples, p left, n mirrored
   Trim switches          21.8, -65.6    178.4, -52.6   trim_switches for p_a, p_b, n_b, n_a
   Trim band              -14.0, -75.6   212.9, -67.6   17 Metal3 lines
   Summing-node switches  214.9, -21.8   228.7, -8.1    summing_switches, turned 90 degrees
   =====================  =============  =============  ===================================

   The bootstrap couples are, from the bottom, C1 of pair A, C2 of pair A,
   C2 of pair B and the input of pair A. The OTA and the CMFB sit right of
   the summing-node switches, as given in 5.17.

5.10 Switch cells of the core
   The new cells are drawn as the leaf cells of 5.3 are. The tgates of the
   pairs are drawn inside these rows as the two devices of the tgate cell,
   with the same PCells and sizes, not as instances of tgate. Every pin then
   rises straight into its own cell's channel, so the rows hold no Metal4
   and the array's risers and the bootstrap drops can cross them anywhere.
   The same pair_switches cell serves both pairs. Its n half is the mirror
   image of the p half, and each p net shares its track with its n twin,
   except b2bp and b2bn, whose array columns lie on the other side of the
   axis. The cells measure as follows.

   ================  =============  ===  ==========================================
   Cell              Size (um)      MOS  Devices
   ================  =============  ===  ==========================================
   pair_switches     86.24 x 20.55  40   eight tgates, xs2ar, xs2an, xs2br, xs2bn a side
   trim_switches     27.57 x 13.05  13   xsu0 to xsu3 (tgates), xstz, xzu0 to xzu3
   summing_switches  13.63 x 13.85  8    xtc and xta of the four summing nodes
   ================  =============  ===  ==========================================

5.11 Wiring
   The wiring is planned by hand on fixed tracks, with Metal3 horizontal
   and Metal4 vertical. The array's bottom-plate columns run on up in Metal4
   through pair B into the tracks of their nets. Metal4 lanes at a 1.6 um
   pitch beside the array join the pair cells, the bootstrap couples, the
   trim band, the OTA and the summing-node switches. The lanes are listed
   from the array outwards.

   =====  ==============  ================================================
   Side   x (um)          Nets
   =====  ==============  ================================================
   left   -6.0 to -14.0   vss, vdd, vrefn, vrefp, btp_a, btp_b
   right  204.9 to 212.9  vdd, outp, btn_a, btn_b, outn, vss
   =====  ==============  ================================================

   The two instances of a bootstrap couple share their en, en_b, vdd and
   vss tracks. Their gate, sig and en_b come down to the pair cells on
   Metal4 drops at a 0.7 um pitch from x = 50. Pair B's idle gates (c1g and
   ving) are jumpered to its vss track, and its c1o_b and vin_b go to the
   vdd lane. The array's vss ring is tied to the left vss lane at y = 60.
   The script keeps every Metal3 and Metal4 shape of the top cell and every
   track of a placed cell with its net, and it stops when two nets come
   closer than 0.21 um. Note that the rails are drawn at the minimum track
   width (0.24 um Metal3, 0.28 um Metal4) and are not sized for current.

5.12 Summing-node routing
   Each TopMetal1 bus of 5.2 is carried on by 37 to 39 um, past the
   array's right ring and over the right lanes, to the turned summing-node
   switch cell. There a TopVia1, Via4 and Via3 stack takes it down to its
   own Metal3 track.
   The four buses end within 1.5 um of each other, and tp_a and tp_b lie
   outside tn_a and tn_b, so that each pair and each side sees the same
   extension. xp and xn leave the cell in Metal4 and run straight to the
   OTA's input tracks (5.17).

5.13 Extracted wiring of the core
   Magic gives the wiring capacitance below for the whole core before its
   OTA was placed, with
   couplings counted on both nets and no junction capacitance. It is
   compared with the schematic's cparasitic and xcw estimates, which must go
   once the extracted core is simulated. That has not been done.

   ==========================  ==============  ===============
   Net                         Layout (fF)     Estimate (fF)
   ==========================  ==============  ===============
   tp_a, tn_a, tp_b, tn_b      108.6, 110.7,   20
                               108.9, 110.5
   xp, xn (OTA not drawn)      5.4, 5.5        15
   outp, outn                  251.4, 252.8    50
   btp_a, btn_a, btp_b, btn_b  96.1, 98.6,     10
                               96.5, 103.6
   b1p_a, b1n_a                99.1, 97.7      10
   b2 nets                     55.1 to 81.4    10
   bootstrap gates             25.8 to 47.4    10
   cmc                         19.8            none
   ==========================  ==============  ===============

   The summing nodes agree within 0.3 fF between the pairs and within
   2.1 fF between the sides. About 88 fF of each comes from the array
   (5.2) and about 21 fF from the bus extension, its stack and the switch.
   The outputs run from the C1 buses down the right lanes to the CMFB and
   the OTA slot and cross both pair cells, so they carry five times their
   estimate. outp and outn couple to each other by 9.2 fF. The trim buses
   are long because their bootstrapped tgates sit with the other
   bottom-plate switches over the array, while the trim selection sits
   under it. The loop and settle margins must be taken with these loads.

5.14 Checks of the core
   Before the OTA was placed, the assembled top cell gave zero violations
   in both decks, and
   ``layout/rules.py`` found it clean (LU.b and the wide-line spacing).
   signoff's lvs matched 392 devices and 59 ports in netgen against a
   scratch schematic. That schematic is ``spice/mdac_core.spice`` with the
   OTA instance taken out (xp, xn and cmc become ports), with the
   cparasitic and xcw wire estimates dropped, and with mdac_pair, tgate,
   bootswitch and cmfb appended. The array's dummies have both plates on
   vss and drop out of the match as shorted devices.

5.15 OTA
   The OTA measures 203.32 um by 47.28 um and holds 64 PCell instances of
   the 33 MOS of ``spice/ota.spice``, which are ota_core and its two
   ota_booster instances. The lower row holds each booster at its outer end,
   then the sinks (xm3, xm4) and the NMOS cascodes (xm5, xm6) towards the
   middle. The upper row is turned over above a channel of Metal3 tracks. It
   holds the sources (xm9, xm10) at the outer ends, then the PMOS cascodes
   (xm7, xm8), a half of the tail on each side, and the input pair in the
   middle, whose own NWell is tied to tail.

   Both rows are mirrored about one axis through the input pair, with the p
   and n devices swapped in the mirror image. Every matched set of the main
   path is split into units that read ABBA in each half, so each set is
   common-centroid about the axis and the two sides see the same
   surroundings. The units are given in the table below. Every unit keeps
   the schematic's finger width.

   ==========  =================  =================
   Devices     Unit W, L (um)     Units a device
   ==========  =================  =================
   xm1, xm2    16, 0.13           4
   xm9, xm10   32, 0.5            4
   xm7, xm8    60, 0.5            4
   xm3, xm4    40, 0.5            4
   xm5, xm6    40, 0.2            4
   xmt         100, 0.5           2, one a side
   ==========  =================  =================

   The booster xbn (foldn, gcn) sits at the left end of the lower row and
   xbp, its mirror image, at the right end. In each booster the followers xf1 and xf2 sit side by side, as
   do the pair devices xp1 and xp2. The booster's PMOS share one NWell on
   vdd and its NMOS share the sinks' substrate tie strip.

   The channel has two bands. Risers from the lower row end in the low band
   and those from the upper row in the high band, so no riser from below
   meets one from above. Metal2 jumpers 0.7 um wide join the bands for
   foldp, foldn, outp and outn at the axis and for vdd and vbp beyond the
   outer ends. The low band's vdd and vbp only serve the boosters and stop
   short of the axis. Each booster's own nets (lift, lref, mir, tail and bt)
   have short tracks in the low band, shared with the other booster's twin
   at the other end. Twins that span the axis lie on adjacent tracks, with
   vss beside foldn and cmc beside foldp, and the outputs sit between the
   vbpc and vbp tracks. vbnc lies between the booster tracks and vss, away
   from every signal. vdd and vss are 2 um wide, tail and the folding nodes
   1 um, so no track carries more than 0.35 mA/um at the schematic's
   currents in fast mode.

   The cell gave zero violations in both of the kit's decks
   (``ihp-sg13g2.drc`` and ``sg13g2_maximal.drc``), run by hand with KLayout
   on one thread on a GDS that holds the ota cell alone, and
   ``layout/rules.py`` found it clean. For LVS the same GDS was extracted by
   ``signoff extract`` with a scratch configuration against a scratch
   schematic, which is ``spice/ota.spice`` flattened through xcore, xbn and
   xbp, with the cparasitic wire estimates xcw1 to xcw4 dropped. Netgen
   matched it uniquely (43 devices after parallel merging and 27 nets on
   each side). Neither check was run by signoff itself.

   Magic gives the following wiring capacitance, from the same extraction
   (capacitance only, no junctions). Couplings are counted on both nets, and
   vss includes the substrate. The booster nets are those of xbn, and xbp's
   agree within 0.1 fF.

   ======  ==========  ========  =============  ==============================
   Net     Total (fF)  vss (fF)  Others (fF)    Largest couplings (fF)
   ======  ==========  ========  =============  ==============================
   outp    155.9       8.8       147.2          foldp 63.3, srcp 25.3,
                                                outn 23.4, vbp 18.3
   outn    155.7       8.7       147.0          foldn 58.4, srcn 26.6,
                                                vbpc 23.9, outp 23.4
   foldp   205.3       44.9      160.4          outp 63.3, tail 30.8,
                                                foldn 22.0, cmc 20.0
   foldn   200.3       61.8      138.5          outn 58.4, tail 30.8,
                                                foldp 22.0
   gcp     49.0        12.0      37.0           foldp 10.5, gcn 6.2, outn 6.1
   gcn     52.1        12.0      40.2           cmc 11.6, foldn 9.5, gcp 6.2
   lift    12.2        2.7       9.5            bt 2.6, lref 2.4, tail 1.8
   lref    13.9        2.8       11.1           mir 3.2, lift 2.4, vdd 2.3
   mir     12.5        1.4       11.1           vdd 3.5, lref 3.2, gcn 1.8
   tail    6.8         1.4       5.4            lift 1.8, mir 1.2, gcn 1.0
   vbnc    37.5        29.6      7.9            foldn 1.1, foldp 1.1
   ======  ==========  ========  =============  ==============================

   Most of each output's wiring couples to its own folding node inside the
   NMOS cascode, whose drain and source stripes alternate along its 32
   fingers. The folding nodes carry about 40 times the 5 fF that the
   schematic estimates and the outputs about 16 times the 10 fF. The two
   sides differ by the tracks beside their twins. foldp couples 20.0 fF to
   cmc against 4.5 fF for foldn, which has 17 fF more to vss instead, and
   gcn couples 11.6 fF to cmc against 2.1 fF for gcp. cmc itself carries
   95 fF besides the sinks' gates, so the unbalance it sees is small.

5.16 Loop and settling with the extracted wiring
   The loop and settle benches were run with the drawn core in place of
   the schematic core, as a design look outside sign-off. The core without
   its OTA was extracted by ``signoff extract`` (capacitance only) against
   the scratch schematic of 5.14 and matched it uniquely. The schematic OTA
   was then connected to the extracted xp, xn, cmc, outp and outn, so the
   wrapped netlist has the pins of ``spice/mdac_core.spice``. The OTA kept
   its own 10 fF output and 5 fF folding-node estimates, because they stand
   for wiring inside the OTA slot, which is not drawn. The settle deck ran
   unchanged, with the wrapped netlist listed as the mdac_core cell of a
   scratch copy of ``signoff/hawca.toml``.

   The loop deck builds its core from the pairs, so a scratch copy of it
   holds the extracted core and the OTA apart, cut at the OTA's outputs as
   before. That core contains its bootstrap switches. Each gate that the
   bench turns on is driven by a source that floats on the switch's signal,
   as the charged boost capacitor holds it, and the bench drives the
   enables. A source to ground there would hang each 400 fF boost capacitor
   on the output. The same scratch deck was also run with the schematic
   core and its estimates (given after the table). That fixture moves the
   margins by at most 0.5 degrees from ``benches/loop.sp``, so the
   differences that remain come from the wiring.

   The figures below are from the schematic runs of ``benches/loop.sp`` and
   ``benches/settle.sp`` and from the runs with the extracted core without
   the OTA plus the schematic OTA, in fast mode unless low-power is named.
   The UGF column gives the lowest and highest of the four loop states.

   ======  =========  ==========  ===========  ===========  ============
   Bench   Corner     Mode        Figure       Schematic    Extracted
   ======  =========  ==========  ===========  ===========  ============
   loop    typ        fast        pm_deg       75.5         78.9
   loop    typ        fast        cm_pm_deg    81.2         82.6
   loop    typ        fast        UGF (MHz)    54 to 308    45 to 194
   loop    typ        low-power   pm_deg       79.7         81.4
   loop    typ        low-power   cm_pm_deg    81.1         81.3
   loop    slow_cold  fast        pm_deg       75.9         79.1
   loop    slow_cold  fast        cm_pm_deg    81.4         82.6
   loop    slow_cold  fast        UGF (MHz)    40 to 232    33 to 148
   loop    slow_cold  low-power   pm_deg       80.0         81.8
   loop    slow_cold  low-power   cm_pm_deg    80.4         80.8
   settle  typ        fast        err_mv       0.041        0.137
   settle  typ        fast        rev_mv       0.22         0.075
   settle  slow_cold  fast        err_mv       8.95         17.2
   settle  slow_cold  fast        rev_mv       67.2         157.7
   ======  =========  ==========  ===========  ===========  ============

   The fixture run with the schematic core gave pm_deg of 75.9 and 79.9
   at typ and 76.3 and 80.2 at slow_cold (fast and low-power mode), and
   cm_pm_deg of 80.3 to 81.4.

   The wiring costs no loop margin. The extra load lowers the unity-gain
   frequency by about 37 % in the unity hold of ph2 and by 17 to 18 % in
   the gain-2 hold of ph1, the slowest state. That moves it further below
   the OTA's folding-node poles, so the phase margin rises by 1.6 to 3.4
   degrees. The cost is in the settling, which follows the slower loop.
   The settle error at typ triples but stays far under its 2 mV limit, and
   the reversal there is smaller than on the schematic. At slow_cold the
   error nearly doubles, with the gain-2 step to +0.5 V still the last to
   settle, and the unity steps grow from 4.9 and 4.8 mV to 15.0 and
   15.6 mV. The reversal at slow_cold grows from 67.2 to 157.7 mV.

   In the unity hold every bottom-plate net of the amplifying pair follows
   the output, so its wiring loads the OTA as the output's own does. From
   the extracted capacitances, with couplings between the p and n sides
   counted twice and every net that does not follow the output taken as
   fixed, the differential load on each output is about 540 fF in ph2 and
   700 fF in ph1, where pair B's C2 and trim bus sample the output too.
   The estimates give 100 fF and 130 fF. The p side of the ph2 unity hold
   divides as follows, in fF.

   ==================  ========  ==========================================
   Net                 Load      Largest parts
   ==================  ========  ==========================================
   outp                223       vss 60.9, pair B's trim bus 23.3,
                                 outn 9.2 (18.5 counted twice),
                                 pair A's trim bus btn_a 7.0 (14.0)
   b1p_a               92        vss 33.2, b1n_a 9.8 (19.6)
   btp_a               73        vss 12.3, pair B's trim bus 10.1
   b2bp_a              66        b2an_a 8.6 (17.1), b2bn_a 6.5 (12.9)
   b2ap_a              47        b2bn_a 6.7 (13.4)
   c1g_ap, c2g_ap      40        bootstrap gates, moved with the output
   ==================  ========  ==========================================

   The output lanes carry the largest single part (60.9 fF to vss on outp,
   62.3 fF on outn), and each output couples to pair B's trim bus by
   23.3 fF (30.2 fF on the n side), which loads the output whenever that
   bus is not switched onto it. The p and n bottom-plate nets of a pair couple to
   each other by 6.5 to 9.8 fF, which counts twice in the differential
   load. These are where tightening the layout pays. The summing node of
   the amplifying pair carries about 135 fF of differential load (46.6 fF
   to vss, 22.3 fF to its n twin counted twice and 24.3 fF to pair B's top
   plate) against 35 fF estimated. Against the pair's 2 pF that costs only
   about 5 % of the feedback factor in the unity hold.

   Settle was not run in low-power mode, and neither bench was run at slow
   or fast with the extracted core. These runs came before the buffered
   power-on levels of 4.19.

5.17 OTA in the core
   The ota cell of 5.15 is placed once in the core, turned by 90 degrees
   with its input pair facing the summing-node switches. At 203.32 um by
   47.28 um it does not fit the 80 um by 60 um slot that the core first
   left for it. Turned, it stands beside the summing-node switches within
   the core's old width, and its axis lies at y = -12.6 um, midway between
   the points where xp and xn leave those switches, so the summing nodes
   run straight across to the input pair. The CMFB is turned the same way
   and sits right of the OTA on the same axis. The core now measures
   307.96 um by 371.23 um, from (-14.20, -115.46) to (293.76, 255.77). It
   gained 39.6 um of height below the trim band and lost 19.0 um of width.
   The two blocks are placed as follows, in um.

   =====  ===============  ==============  =========================
   Block  Lower left       Upper right     Cell
   =====  ===============  ==============  =========================
   OTA    232.00, -114.26  279.28, 89.06   ota, turned 90 degrees
   CMFB   282.00, -53.02   293.76, 27.82   cmfb, turned 90 degrees
   =====  ===============  ==============  =========================

   Once turned, the OTA's Metal3 tracks run vertically. The cell holds no
   Metal4, so the core reaches each track with a horizontal Metal4 line
   across the cell and one Via3 on the net's own track. The lines are
   listed in the table below. Every Metal3 track of the OTA is kept with
   its net by the script's wiring check.

   ===========  ===============  ==================================================
   Net          y (um)           Route
   ===========  ===============  ==================================================
   xp, xn       -10.1, -15.1     summing-node switch tracks to the input tracks
                                 (inn, inp), 28.1 and 29.2 um
   outp, outn   -1.4, 0.6        Metal3 from the right lanes to x = 231, then Metal4
                                 to the high-band output tracks
   vdd, vss     -42.6, -43.6     the same from the right lanes to the vdd and vss
                                 tracks
   outp, outn   -21.96, -3.24    low-band output tracks to the CMFB, mirrored about
                                 the axis
   cmc          -12.6            OTA to CMFB, on the axis
   vdd, vss     -6.6, -18.6      OTA to CMFB
   vbp, vbpc,   -77.6            from the tracks down past the OTA's lower end,
   vbnc                          labelled at y = -115.06
   ===========  ===============  ==================================================

   Both outputs enter above the summing-node switches, so their lanes end
   level, about 52 um shorter than they were. The links to the CMFB stay
   within its row, because its capacitor stacks carry Metal4 pads on the
   same tracks. The ota cell is placed as it was checked, with its own
   labels. Magic names the nets after the top cell's labels (xp and xn, not
   the cell's inn and inp). Note that the OTA's supply reaches it on one
   minimum-width Metal4 line and one Via3 a rail, from lanes of the same
   width (5.11), so it is not sized for current.

   The core with its OTA gave zero violations in both of the kit's decks
   (``ihp-sg13g2.drc`` and ``sg13g2_maximal.drc``), run by hand with KLayout
   on one thread in flat mode on ``build/gds/mdac_core.gds`` with mdac_core
   as the top cell. A 0.1 um Metal4 square planted in a copy was reported
   (M4.a), so the deck reads the whole cell. ``layout/rules.py`` found
   mdac_core, tgate, bootswitch, cmfb and ota clean. For LVS the same GDS
   was extracted by ``signoff extract`` with a scratch configuration
   against a scratch schematic, which is ``spice/mdac_core.spice``
   flattened through ota, cmfb, bootswitch, mdac_pair and tgate, with every
   cparasitic wire estimate (the xcw instances) dropped. Netgen matched it
   uniquely, with 429 devices and 186 nets on each side in its own count,
   and the 56 ports of the subcircuit. Neither check was run by signoff
   itself.

   Magic gives the wiring capacitance below from the same extraction
   (capacitance only, no junctions, couplings counted on both nets). It is
   compared with the ota cell alone (5.15), with the core before its OTA
   was placed (5.13) and with the schematic's estimates. Those are xcwop
   and xcwon (50 fF) with the OTA's xcw1 and xcw2 (130 fF) and xcw3 (23 fF)
   on the outputs, and xcwxp and xcwxn (15 fF) on the summing nodes.

   ==========  ===========  =================  ==============  ==============
   Net         Core with    OTA cell alone     Core without    Estimate (fF)
               OTA (fF)     (fF)               OTA (fF)
   ==========  ===========  =================  ==============  ==============
   outp        400.3        155.9              251.4           203
   outn        392.8        155.7              252.8           203
   xp          32.5         25.8 (inn)         5.4             15
   xn          32.5         25.6 (inp)         5.5             15
   ==========  ===========  =================  ==============  ==============

   The outputs carry twice the schematic's estimate. Their largest parts
   are the folding node inside the NMOS cascode (63.7 fF on outp, 58.7 fF
   on outn), vss (62.4 and 62.6 fF), each other (33.8 fF) and pair B's
   trim bus (23.3 and 28.3 fF). outp lies 7.0 fF and outn 15.7 fF below
   the sum of the cell alone and the core without it. The two outputs
   differ by 7.5 fF, against 0.2 fF in the cell alone and 1.4 fF the other
   way in the core without it. Their couplings to the OTA's nets and to
   each other agree within 0.4 fF, so the difference lies in the core's
   wiring to vss, vdd and the nets of the pairs and bootstrap switches.

   About 26 fF of each summing node lies inside the OTA, most of it to
   tail, the input pair's source and well (19.6 fF on xp, 15.8 fF on xn).
   The core's wiring adds about 7 fF, and xp and xn couple to each other
   by 5.0 fF. The loop and settle benches have not been run with this
   extraction.
