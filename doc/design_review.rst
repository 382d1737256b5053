.. ---------------------------------------------------------------------------
.. design_review.rst : review of the HAWCA plan and its coverage
.. ---------------------------------------------------------------------------

==================
HAWCA Design Review
==================

1. Plan Review
==============

The plan was reviewed before any circuit existed. Each finding below was
worked through a concrete case, and the plan was changed where the case held.
The table lists the failing case, its severity, the change made (or the reason
for none) and the test or run that covers it now. Where the covering part does
not exist yet, the table says so, and the part is on ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A 10/20 um transmission gate at mid-rail is several kilohms at 1.08 V
       and -40 C, so switches that pass mid-rail signals break the loop and
       the sampling at slow_cold.
     - serious
     - Top plates sit at VCMI (about 0.3 V) behind NMOS switches with a PMOS
       input OTA. C2 is split so that D = 0 uses VREFP and VREFN and no switch
       passes VCM. The input, output and flip switches get a bootstrapped NMOS
       gate (``bootswitch``). C1 of pair B stays on the output.
     - ``tgate_r`` and ``bootswitch_r`` block benches; ``conv`` and
       ``settle`` at slow_cold in CI, and ``make crossings`` outside CI
       (section 6).
   * - 2
     - FAST and CLK change together in mid-frame. The frame finishes at one
       eighth of the OTA current and still raises EOC.
     - serious
     - The bias follows the synchronised FAST at once, and EOC is suppressed
       for the frame in flight and the next one.
     - Sequencer RTL and the transistor run of a mid-frame mode change at
       typical (``make mode-change``), whose result is in section 3. The
       logic bench is not made yet.
   * - 3
     - The OTA output was reset at the start of ph2 while the StrongARMs were
       still integrating it, moving their threshold by up to 125 mV.
     - serious
     - No output reset. The amplifying pair holds its residue through ph2 and
       the comparators strobe on the held value.
     - ``conv`` at every corner.
   * - 4
     - The unity hold has twice the feedback factor of gain 2, and c8 had no
       sampling load, so the margin measured in gain 2 overstates the worst
       state.
     - serious
     - The other pair samples the output in every amplification. ``loop``
       reports the worst of the unity hold and gain 2, and ``settle`` steps
       the unity hold too.
     - ``settle`` (unity-hold step) and ``loop`` (unity hold and gain 2,
       each in ph1 and ph2).
   * - 5
     - With inputs on code centres r6 sits on a threshold, so a converter
       that loses its last decisions still passes within 1 code.
     - serious
     - Inputs moved to c + 0.3 LSB, and ``sum_err`` is held to 1 by project
       rows. Note that at these inputs every r7 is +0.15 V, so B8 = +1 and D7
       is -1 or 0, and zeroing both moves S by exactly 1. The known-answer
       case with D7 and B8 zeroed therefore passed the sum check. Since the
       revision (R7, finding 15) the inputs sit at c + 0.2 LSB on odd codes
       and c + 0.8 LSB on even codes, and that case fails the check.
     - Rows ``conv_sum`` and ``sine_sum``; ``tests/test_measure.py``.
   * - 6
     - The settling load is about 3.1 pF per side at slow, and the bias loses
       about 9 % of gm at 85 C, so a design for 2.5 pF errs by 3.8 mV.
     - serious
     - gm budget of 1.1 mS per side into 3.1 pF, with the power budget raised
       to match.
     - ``settle`` at slow; ``power``.
   * - 7
     - Trim units driven by the DAC also scale the reference term.
     - serious
     - Selected trim units sample and flip with the pair and rest on VREFN on
       both sides in gain 2, so they add no differential reference charge.
     - ``conv`` at codes 1 and 254 at every corner.
   * - 8
     - About 395 CPU minutes of benches with 5.4 minutes for each trim
       search.
     - serious
     - Trim at codes 0 and 15 with interpolation and a confirming run, both
       pairs in one transient. Step limit follows the clock.
     - CI time recorded in the closing note of each change.
   * - 9
     - The start-up bench judged the bias against its own reference run.
     - minor
     - Compare with the designed current typed into the deck, and add a case
       forced to zero current.
     - ``startup``.
   * - 10
     - DOUT = floor((S + 256)/2) put every transition 1/4 LSB low.
     - minor
     - B8 is the sign of r7, S is odd and DOUT = (S + 255)/2.
     - ``conv``; ``tests/test_measure.py``.
   * - 11
     - Decisions registered on the CLK edge race ph1, and XSPICE bridges add
       1 ns by default.
     - minor
     - Decisions reach the DAC through latches transparent in ph2; bridge
       delays are set to the kit cells' own.
     - ``settle`` and ``conv``.

2. Second Review
================

A second reading of the plan gave four more cases. Each is listed with its
state in the first circuit.

.. list-table::
   :header-rows: 1
   :widths: 4 30 30 36

   * - No.
     - Failing case
     - Fix
     - State
   * - 1
     - In ph2 of the unity hold the sampling pair has opened, the load falls
       to about 0.43 pF and crossover rises several times, so a margin
       measured only with the sampling load overstates the real one.
     - ``loop`` includes the ph2 states of the unity hold and gain 2 in its
       minimum, for both loops.
     - Fixed. ``loop`` takes the minimum over the unity hold and gain 2,
       each in ph1 and in ph2 with the sampling pair open, for both loops.
       By the frame table, c9 and c0 hold the configuration of gain 2 in
       ph2. The differential margin misses 55 degrees at slow_cold, which
       is listed.
   * - 2
     - A single decision latch, transparent in ph2, changes the DAC of the
       pair that is still holding its residue.
     - Each pair has its own decision latch, transparent only in the ph2
       before that pair amplifies and holding through its amplification.
     - Fixed in ``decode``.
   * - 3
     - A full-scale reversal between frames drives the flipped top plate
       below ground and the off NMOS switches leak the sample.
     - Bring the output to zero in c0, and add a unity hold from -0.5 V to
       +0.5 V checked against the ideal value.
     - Still open and listed.
   * - 4
     - Roles change at the same clock edge as the phases, in no defined
       order.
     - The sequencer issues the next roles on CLK fall, and decode latches
       them only in the gap after CLK rises, with both phases low.
     - Fixed in the sequencer and ``decode``.

3. Mid-frame Mode Change
========================

Finding 2 is covered at typical by ``make mode-change``, which runs the
whole macro on its schematic netlists with the sequencer RTL in d_cosim.
The input is the eighth conv input (code 119). FAST and CLK change together
in c5 of frame 1, from 10 MHz to 1 MHz, and back in c5 of frame 3. The
sequencer must drop the EOC of the frame in flight and of the one after it
at each change, so only frames 0 and 5 may end with an EOC.

The table below gives the result of the run of this change.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure
     - Expected
     - Run
   * - Frames with an EOC
     - 0 and 5
     - 0 and 5
   * - Codes at those EOCs
     - 119
     - 119 and 119
   * - Wall time
     - under 20 min
     - 9.0 min, with a sign-off run beside it

4. Revision of the First Circuit
================================

The review of the first circuit traced each miss to a cause, listed as R1
to R8 in section 8 of the architecture. The table gives the state of each
in the second circuit and the run that shows it. All figures are schematic
runs named by bench and corner; none is extracted. Design notes section 4
has the detail.

.. list-table::
   :header-rows: 1
   :widths: 5 30 35 30

   * - No.
     - Failing case
     - Fix or reason for none
     - Shown by
   * - R1
     - Pair B's C1 reached the outputs through transmission gates at the
       output common mode, a pole near 10 MHz at slow_cold; ``loop`` gave
       28.9 degrees.
     - C1 of pair B wired to the outputs with no switch; pair B carries
       pair A's C1 switches, held off, so both pairs are loaded alike.
     - ``loop`` at slow_cold: 75.8 degrees in fast mode (28.9 before).
   * - R2
     - The output bootstrap switches grounded their boost capacitor while
       the gate was still high and drew 72 to 110 fC from the outputs.
     - Edges timed apart; 0.57 to 2.24 fC drawn at turn-off over the four
       corners. The gates reach 1.78 to 1.95 V against their bulk, listed.
     - ``bootswitch_r`` at every corner; ``conv`` in low-power mode.
   * - R3
     - Comparator threshold moves with the input common mode.
     - Open. Two capacitive-threshold comparators held the threshold over
       0.50 to 0.66 V but cost about one LSB on a full-scale reversal, and
       a comparator with separate tails behind followers held it within
       18.1 mV but gave conv at typ 8 codes off; the first comparator stays
       (design notes 4.9).
     - ``comp_tran`` at each corner's common modes, rows
       ``comp_threshold`` and ``comp_threshold_lo``, listed.
   * - R4
     - OTA gain at the -0.25 V edge of 24.5 dB at slow_cold.
     - Open. A booster pair referred to a bias replica of the folding node
       held the worse edge at 54.7 dB or more at every corner and mode,
       but the whole-macro decks could not be run with it inside the time
       cap (design notes 4.5 and 4.6). The same OTA with stable boosters
       held 58.4 dB and converted at typ; run at every corner with the
       power-on state it failed the reversal at fast, stopped the trim at
       typ in low-power mode and missed conv at slow_cold by 15 codes, on a
       comparator that did not flip there (design notes 4.5). The first
       OTA stays.
     - ``ota_op`` at each edge, row ``ota_swing_gain``, listed.
   * - R5
     - No bench applied a full-scale reversal.
     - ``settle`` applies -0.5 V held by pair B to +0.5 V and back. No
       output zeroing switch: at typ the reversal lands within 0.25 mV of
       the hold from zero without one; at slow_cold in fast mode it has
       not settled at 40 ns (66.6 mV), which is listed. The same history
       moves pair B's trim gain there (design notes 4.17).
     - ``settle``, row ``reversal``.
   * - R6
     - ``startup`` held slow_cold to the typical design current.
     - The deck types in each corner's designed current from the bias
       equation; the start-up pull-down is eight times wider.
     - ``startup`` at every corner, the ``mode_leg_grounded`` fault.
   * - R7
     - Losing D7 and B8 passed the sum check.
     - conv inputs at c + 0.2 LSB (odd c) or c + 0.8 LSB (even c).
     - ``tests/test_measure.py``, the case with D7 and B8 zeroed, which now
       fails the sum check.
   * - R8
     - decode had 444 MOS, most of them in kit cells.
     - Hand-written latches, 320 MOS; the power bench runs the sequencer
       in d_cosim and the synthesised sequencer alone in a second run.
     - ``decode_tran``; CI time in the closing note.

5. Review of the Revision
=========================

The revision was reviewed before it was built (findings 12 to 16 of the
plan review). The table gives each finding and its state.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 12
     - An output common mode of 0.60 V leaves about 0.23 V for the PMOS
       devices at the +0.25 V edge at 1.08 V; at VDD/2 the folding node
       must sit near 0.19 V at slow_cold.
     - serious
     - Output common mode kept at VDD/2. The OTA that met the edges is
       not in this version (R4), so the edge gain stays listed.
     - ``ota_op`` at each edge, every corner and mode.
   * - 13
     - With the core's leaf blocks as cells, the array, the top-plate
       wiring and the output bus stay schematic.
     - serious
     - The core is drawn except the OTA, clean in the kit's DRC decks and
       matched in LVS by hand, with the project's LU.b and wide-metal
       check; the OTA, the extracted runs and the layout rows are listed.
     - ``signoff/mdac_core.toml`` once drawn; listed.
   * - 14
     - A delay shared by both bootstrap edges holds the plate grounded at
       turn-on and ties the output low.
     - serious
     - Edges timed apart (R2).
     - ``bootswitch_r``: charge at turn-off, device voltages at fast,
       turn-on at slow_cold (0.868 ns).
   * - 15
     - Inputs at c + 0.3 LSB still let the lost D7 and B8 pass.
     - minor
     - Inputs at c + 0.2 LSB (odd) or c + 0.8 LSB (even).
     - ``tests/test_measure.py``, known-answer case.
   * - 16
     - Opening pair B's top plate to zero the output leaves no feedback
       path after R1.
     - minor
     - No zeroing: the output is not zeroed in c9 or c0, and the
       reversal is its own figure.
     - ``settle``, rows ``reversal``.

6. Crossings of the Ranges
==========================

The block benches were run on their schematics at four crossings of the
supply, temperature, process and passive ranges with ``make crossings``
(``signoff sim benches/crossings.toml``, outside CI), on the version with
the first OTA. ss_cold has the settings of slow_cold and repeats it;
ff_hot_low is fast devices at 1.08 V and 85 C, ss_bcs slow devices with
fast passives, ff_wcs fast devices with slow passives at 1.32 V and 85 C.

The table gives the figures of that run. Where a figure has a row in the
sign-off, the limit is in the last column.

.. list-table::
   :header-rows: 1
   :widths: 28 12 12 12 12 24

   * - Figure
     - ss_cold
     - ff_hot_low
     - ss_bcs
     - ff_wcs
     - Limit or note
   * - ``tgate_r`` worst resistance (Ohm)
     - 7600
     - 1192
     - 7600
     - 690
     - plain gates pass no mid-rail signal
   * - ``bootswitch_r`` vpair_max_v (V)
     - 1.163
     - 1.131
     - 1.163
     - 1.367
     - 1.6 (device_voltage)
   * - ``bootswitch_r`` vbulk_max_v (V)
     - 1.80
     - 1.74
     - 1.78
     - 1.97
     - listed (bootswitch_gate_bulk)
   * - ``bootswitch_r`` turn-on (ns)
     - 0.868
     - 0.345
     - 0.842
     - 0.263
     -
   * - ``comp_tran`` comp_hi threshold error (mV)
     - 874
     - 106
     - 874
     - 102
     - 40; 874 means no flip within 150 mV at 0.50 V (R3, listed)
   * - ``comp_tran`` delay at 5 mV (ns)
     - 0.863
     - 0.381
     - 0.801
     - 0.289
     - 2
   * - ``phasegen_tran`` ph1 to ph2 gap (ns)
     - 1.43
     - 1.14
     - 1.42
     - 0.86
     -
   * - ``decode_tran`` errors and gap glitches
     - 0 and 0
     - 0 and 0
     - 0 and 0
     - 0 and 0
     -
   * - ``bias_op`` OTA current, fast and low power (uA)
     - 269, 36.6
     - 591, 97.3
     - 327, 44.4
     - 595, 97.6
     -
   * - ``ota_op`` mid-swing gain, fast and low power (dB)
     - 60.8, 65.1
     - 52.1, 51.0
     - 61.0, 65.9
     - 54.5, 52.7
     - 60 budget
   * - ``ota_op`` worse-edge gain, fast and low power (dB)
     - 18.5, 34.9
     - 30.2, 47.8
     - 18.5, 29.4
     - 44.3, 49.6
     - 54 (ota_swing_gain, R4, listed)
   * - ``cmfb_tran`` common-mode error, fast and low power (mV)
     - -5.9, -8.2
     - 21.0, 6.9
     - -4.6, -7.9
     - 21.6, 7.2
     -
   * - ``startup`` current against design, fast and low power
     - 0.90, 0.98
     - 1.08, 1.42
     - 1.09, 1.19
     - 1.33, 1.75
     - 0.8; the design row is picked by supply and temperature
   * - ``loop`` pm, fast and low power (deg)
     - 75.9, 80.0
     - 72.1, 78.0
     - no value, 79.4
     - 72.1, 76.8
     - 55
   * - ``loop`` cm_pm, fast and low power (deg)
     - 81.4, 80.4
     - 82.8, 81.0
     - no value, 81.0
     - 80.2, 79.5
     - 45

Three results need action beyond the listed rows. At ss_bcs in fast mode
the operating point of the fourth loop state (gain 2 in ph2) did not
converge, so ``loop`` gave no margin there; it converged at slow_cold with
the same devices and slow passives. At ff_hot_low the first OTA loses its
gain at the positive edge (30.2 dB) and at mid-swing (52.1 dB), the
opposite edge from the slow corners; its cause has not been traced. The
start-up figures at the crossings are read against the design current of
the corner whose supply and temperature they share, so only the check
against a zero-current state holds there.

7. Review of the Second Circuit
===============================

The second circuit was reviewed with its netlists, benches, design notes
and pending list, and the settle waveforms at slow_cold were read with the
OTA's internal nodes saved (findings 17 to 23). The revision that followed
was reviewed once more (findings 24 to 28). The table gives each finding
and its state in this version. The figures are schematic, from
``signoff sim`` runs of this version (``doc/design_notes.rst`` 4.20 to
4.24), unless a clean-clone run is named.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 17
     - In a large step at slow_cold the slewing side's booster grounds its
       cascode gate, the NMOS cascode turns off and its 1.3 uA load needs
       about 25 ns to lift it, because each sink carries less than the
       tail (settle 8.62 mV, reversal 66.6 mV).
     - serious
     - Sources at 1.2 times half the tail, so each sink carries more than
       the tail, and booster pairs whose output cannot fall below their
       tail node (R9, design notes 4.22). settle at slow_cold 0.435 mV,
       reversal 0.015 and 0.06 mV. A cascode's current still dips under
       1 uA for a moment after a full-scale step, with its gate above
       0.43 V.
     - ``settle`` (rows ``settle`` and ``reversal``) at every corner,
       both modes.
   * - 18
     - The one-transistor booster sets the folding node at its own Vgs,
       so a faster booster lifts it and the low-edge cascode leaves
       saturation (conv 4 codes at slow_cold in the trial).
     - serious
     - The folding node follows vbnc, a weak-inversion Vgs below the sink
       replica's gate, through the booster pairs (R10, 4.22). conv at
       slow_cold 1 code in both modes.
     - ``ota_op`` at both edges, ``conv`` (trim figures) and ``loop`` at
       every corner and mode; the worse-edge gain misses at typ in fast
       mode and at slow and is listed.
   * - 19
     - startup reads the supply current of an OTA with open outputs
       against a hand equation that is 22 % off at slow.
     - serious
     - Outputs held at a copy of VOCM, current read in the OTA tail,
       referred to a kicked copy of the same bias (R11, 4.20).
     - ``startup`` at every corner and mode (4.67 us worst).
   * - 20
     - comp_hi at slow_cold uses about 130 mV of the 125 mV that
       redundancy gives.
     - serious
     - Not in this version. The reference pair at the output common mode
       and comp_offset at slow_cold are listed (R12).
     - ``comp_tran`` rows, listed; ``comp_offset_slow_cold``, listed.
   * - 21
     - vbp has no decoupling and the tail kicks it in a reversal.
     - moderate
     - ``settle`` saved vbp: 12.1 to 17.6 mV within 40 ns. A 2.4 pF
       capacitor to vdd brought it to 4.9 to 6.8 mV, and the mode switch
       stays within 1 us (4.23).
     - ``settle`` prints ``vbp_move_mv``; ``bias_op`` prints the switch
       times.
   * - 22
     - No bench starts the OTA and the switched-capacitor CMFB from empty
       capacitors, and the first EOC after reset is flagged valid.
     - serious
     - Not in this version (R13).
     - ``wake_up``, listed.
   * - 23
     - The sine bench reads its input 1.2 ns before the top plate opens.
     - dropped
     - None: the error is about 1.5 uV.
     - none needed
   * - 24
     - With sources above half the tail the vbn replica and the widths
       no longer fit: the output common mode rises and the edges lose
       headroom.
     - serious
     - The replica follows the new ratio and the devices were widened
       with their currents (4.22). ``cmfb_tran`` error -0.7 to 2.6 mV.
     - ``cmfb_tran`` and ``ota_op`` at every corner and mode.
   * - 25
     - The trial's one-transistor booster is not the booster-pair OTA,
       whose boosters rang, and the trial's reversal has no margin for
       the drawn wiring.
     - serious
     - The kept OTA's booster margin is 77.5 degrees or more, and settle
       and the reversal are run with the drawn cell's extracted wiring
       (4.22, 5.15).
     - ``loop`` (row ``booster_pm``) and ``settle`` at every corner and
       mode.
   * - 26
     - A kicked reference with a live start-up branch passes a start-up
       that never releases, and zero can be compared with zero.
     - serious
     - The reference's xms3 is disabled, and the reference must exceed
       half the bias equation (4.20).
     - ``startup``; scratch runs of 4.20.
   * - 27
     - A wake-up bench that only prints a frame count cannot fail.
     - serious
     - Not in this version (R13).
     - ``wake_up``, listed.
   * - 28
     - conv could close on three attempts alone, slow was left out of the
       edge gain, and settle was asked for in both modes.
     - serious
     - conv and the edge gain are held at every corner in both modes,
       settle in fast mode and the reversal in both.
     - ``conv``, ``ota_op`` and ``settle`` rows.
   * - 29
     - settle steps a pair on an input that it sampled itself. The
       conversion's gain-2 step, on the residue sampled from the other
       pair, fails on the drawn core at slow_cold.
     - serious
     - Not in this version.
     - ``settle_drawn_core``, listed.
   * - 30
     - The trim deck's first case followed cycles that left the summing
       nodes high, so its gains read high and the search could miss the
       nearest code.
     - moderate
     - Unmeasured cases settle the deck (4.3).
     - ``trim_place``, every corner and mode.
