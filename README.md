<!-- ------------------------------------------------------------------------
     README.md : HAWCA cyclic ADC macro
     ------------------------------------------------------------------------ -->
# HAWCA

HAWCA is an 8-bit cyclic (algorithmic) ADC hard macro for a general-purpose
microcontroller on IHP SG13G2, built from sg13_lv devices only. One fully
differential folded-cascode OTA serves every bit. Two identical flip-around
capacitor pairs swap roles, so one amplifies while the other samples its
output. Each cycle makes a 1.5-bit decision at plus and minus VREF/4, and the
redundancy absorbs comparator offset. A 4-bit trim word on pins adds
capacitance on the sampling side of both pairs to cancel the interstage gain
error left by finite OTA gain. The FAST pin selects 1 MS/s (10 MHz clock) or
100 kS/s (1 MHz clock, OTA current divided by eight). A conversion takes ten
clocks.

```
 VINP,VINN --1k--+                          VREFP  VREFN  VCM
                 v                             |
   +----------- mdac_core ---------------------+---------+
   | pair A  C1, C2 = 1 pF/side + 4-bit trim   +---------+ |
   | pair B  identical                  <----> | OTA  FC | |---> residue
   | bootstrapped bottom-plate switches        | SC CMFB | |        |
   +-------------------------------------------+---------+-+        v
 CLK --> phasegen --> ph1 ph1e ph2 ph2e                comp_hi (+VREF/4 or 0) --> CH
              |                                        comp_lo (-VREF/4)      --> CL
              v                                                 |
 decode: role latch, one decision latch a pair <-- roles -- sequencer (RTL) <--+
 bias: constant-gm core, start-up, mirror x8 by FAST, VCMI, VOCM
 sequencer --> DOUT[7:0], EOC                 TRIM[3:0] --> both pairs
```

## 1. Results

The table below gives each row with its figure at typical in fast mode and
its worst figure over the four corners and both modes. Every figure is from
the schematic netlists. All but the gain error, trim_place, gain_mismatch
and pair_match figures are from a clean-clone `.ci/run` of commit 4c2e2ee
(the OTA of `doc/design_notes.rst` 4.22 with the drawn cell's wiring,
placed in the drawn core), and equal those of the earlier clean-clone run
of commit 8a680d1, which had neither the placement nor the cm_error row.
Those rows are from a clean-clone `.ci/run` of commit 866e2fd, whose trim
decks settle through unmeasured cases. The settle figures are for settle's
own steps, in which pair A amplifies an input that it sampled itself. The
core is drawn with its OTA, but no row is judged on the extracted core
yet. Every row that is not met, or not built yet, stands in
`signoff/pending`.

| Row | Limit | Typical, fast mode | Worst | Where | State |
|-----|-------|--------------------|-------|-------|-------|
| conv, 16 DC inputs after trim | at most 1 code | 1 | 1 | typ, slow_cold, and low power everywhere | met |
| sine_typ, near-Nyquist sine | at most 1 code | 1 | 1 | typ | met |
| pm, differential loop | at least 55 deg | 80.8 | 78.9 | slow_cold, low power | met |
| cm_pm, CM loop | at least 45 deg | 88.8 | 82.0 | slow_cold, low power | met |
| settle, error 40 ns after a step | at most 2 mV | 0.053 | 0.435 | slow_cold | fails on the drawn core at slow_cold in fast mode, for the step of a pair that amplifies the residue it sampled from the other pair |
| startup | at most 10 us | 1.01 | 4.67 | slow_cold, low power | met |
| mode_ratio (project), OTA tail fast over low power | 7 to 9 | 7.35 | 7.19 | slow | met |
| power_fast | at most 1.2 mW | 0.924 | | typ | met |
| power_lp | at most 0.2 mW | 0.154 (low power) | | typ | met |
| gain_err_untrimmed, reported | | 0.384 % | 0.512 % | slow, fast | reported |
| gain_err_trimmed, reported | | 0.057 % | 0.144 % | slow_cold, fast | reported |
| trim_place (project), code 0 first in its core deck against the next | at most 0.02 % | 0.0002 % | 0.0027 % | slow_cold, fast | met |
| conv_sum (project) | at most 1 | 1 | 1 | every corner | met |
| sine_sum (project) | at most 1 | 1 | 1 | typ | met |
| overrange (project), -0.6 and +0.6 V | 0 codes | 0 | 0 | typ, both modes | met |
| reversal (project), hold after a full-scale residue of opposite sign | at most 1 mV | 0.139 | 0.524 | slow, low power | met |
| booster_pm (project), OTA cascode boosters | at least 45 deg | 81.2 | 77.5 | fast, fast | met |
| cm_error (project), output common mode under the CMFB | within 5 mV | 1.96 | 2.55 | slow, fast | met |
| device_voltage (project), bootstrap pairs | at most 1.6 V | 1.26 | 1.375 | fast | met |
| ota_swing_gain (project), worse edge of the swing | at least 54 dB | 52.8 | 43.1 | slow, fast | open |
| comp_threshold, comp_threshold_lo (project) | within 40 mV | 130 | beyond 150 | slow_cold | open |
| comp_offset (project), 10 mismatch samples | within 40 mV | 14.0 worst sample | | typ | met |
| gain_mismatch, pair_match (project), 10 mismatch samples | 0.2 %, 0.1 % | 0.082 %, 0.091 % worst of 10 | | typ | met |
| dnl, missing_codes, dnl_mismatch, sndr, agree | model | not built | | | open |
| logic, reset, route, slack | sequencer | not built | | | open |

`doc/design_notes.rst` section 4 gives the repairs of this version and the
designs that were tried and not kept, with their figures.

## 2. Use

Two commands set up and run everything on a fresh machine (Debian with the
tools listed below). The first builds the sequencer and runs a demonstration
conversion of the 16 DC inputs at typical in fast mode. The second installs
the Python packages, builds, runs the unit tests and signs off.

```
make setup demo
make setup test
```

The benches drive the reference and input pins as in the table below, and
every figure of section 1 was measured at these levels.

| Pin        | Level  | Source resistance |
|------------|--------|-------------------|
| VREFP      | 0.85 V | 50 Ohm |
| VREFN      | 0.35 V | 50 Ohm |
| VCM        | 0.60 V | 50 Ohm |
| VINP, VINN | 0.60 V plus and minus half the differential input | 1 kOhm each |

The demonstration runs the conv bench through `signoff sim`, which supplies
the kit's models and the netlists, and takes several minutes. While it
runs, it prints the lines of the bench's log with the elapsed time in
minutes and seconds: the gains of both pairs at each trim code measured,
the chosen trim code and the gain errors before and after trim, and each
transient of the conversions as it finishes. It then prints the table below,
one line an input, followed by the time taken.

| Column     | Contents |
|------------|----------|
| Input (V)  | differential input VINP - VINN |
| Code       | code read at EOC |
| Ideal      | floor((Vd + 0.5 V) / 3.906 mV), within 0 to 255 |
| Difference | code less ideal code |

The demonstration exits with 0 once all 16 conversions have run, and with 1
when a simulation failed or the log lacks a code. It judges no row, so a
code off by more than the limit, or a row whose model is not built yet,
does not fail it. `make test` holds the figures to the limits. signoff's
own output goes to `build/signoff/demo.log`, and the bench's logs and decks
to `build/signoff/demo/spec/conv/`.

`.ci/run` runs the second command after installing `make` and `patch`.
`make layout` draws the MDAC core into `build/gds/mdac_core.gds`, with
the OTA placed in it as a cell of its own, and `make rules` checks it against LU.b and the
wide-metal spacing rules with `layout/rules.py`; `make test` runs both.
`make picture` draws the core into `doc/mdac_core_layout.png`.
`make crossings` runs the block benches at four crossings of the ranges,
recorded in `doc/design_review.rst`.
`make mode-change` runs the whole macro at typical while FAST and CLK change
together in mid-frame, both ways; its result is recorded in
`doc/design_review.rst`.

The tools that the project needs are ngspice 45 with d_cosim and Icarus
support, Icarus Verilog, Yosys, the IHP SG13G2 PDK under `$PDK_ROOT`, Python 3
with NumPy, pytest and KLayout's Python module, and `signoff`.

## 3. Sign-off

`signoff` is a sign-off tool that the project needs. `signoff run
signoff/hawca.toml` runs every bench of the configuration at the typical,
slow, slow-cold and fast corners and holds each figure to the locked limits in
`signoff/hawca.limits.toml`. Only a last line of `SIGNOFF PASS` is signed off.
A last line of `SIGNOFF OPEN` means that everything that failed is listed in
`signoff/pending`, which CI prints.

signoff counts a run of conv, sine, overrange or power as one job, though
each such run splits its frames into `TRANSIENTS` transients side by side
(2, a make variable). `make signoff` therefore gives signoff the cores
divided by `TRANSIENTS` as jobs, so the simulations never outnumber the
cores. The demonstration is one run alone and splits its 16 inputs over
every core. A bench run by hand with `signoff sim` takes two transients
side by side unless `-D transients=N` is given, so several runs at once
need `-j` at most half the cores. The run times behind these choices are
in `doc/design_notes.rst` 4.21.

## 4. Benches

The benches of the limits are listed in the table below. The whole-macro
benches run the schematic netlists of every block with the sequencer RTL in
ngspice's d_cosim, except power, which uses the synthesised kit-cell netlist
of the sequencer.

| Bench       | Kind    | Runs |
|-------------|---------|------|
| conv        | command | trim search on the core, then 16 DC inputs at c + 0.2 LSB (odd c) or c + 0.8 LSB (even c), as transients of consecutive inputs side by side |
| sine        | command | trim search, then 16 back-to-back conversions of a 0.45 V sine at 7/16 of fs, as transients side by side |
| overrange   | command | inputs of -0.6 V and +0.6 V at code 0 of the trim |
| trim        | command | core transient at codes 0 and 15, interpolation, confirming transient of the chosen code and its neighbours, run only as ten fixed-seed mismatch samples, as conv prints the same figures at every corner |
| trim_place  | command | one core transient with trim code 0 twice: the gains of both pairs as the first measured case and as the next |
| loop        | deck    | differential and CM loop gain of the core in the unity hold and gain 2, each in ph1 and ph2, and the margin of the OTA's cascode boosters cut at their inputs |
| settle      | deck    | gain-2, mid-rail and unity-hold steps of the core with real phases, error 40 ns after the switches close, the full-scale reversal between frames, and vbp's movement in each 40 ns window |
| startup     | deck    | bias and OTA from a supply ramp and from a forced zero-current state, against a kicked copy of the same bias with its start-up disabled |
| bias_op     | deck    | bias currents and levels with the OTA as load, in fast mode, low power and fast mode again; the tail ratio between the modes and the switch times |
| power       | command | three whole frames a mode after a dropped one, in both modes, and the synthesised sequencer alone |
| ota_op      | deck    | OTA gain at mid-swing and with both outputs at each edge of the +-0.25 V swing |
| comp_tran   | deck    | comp_hi, comp_lo and the zero threshold at input common modes of 0.50 V, VDD/2 and 0.66 V, and the decision delay at 5 mV |
| comp_offset | deck    | the same thresholds at VDD/2 alone, for the ten mismatch samples |
| bootswitch_r | deck   | bootstrap switch resistance over the signal range, charge drawn at turn-off, device voltages, turn-on time |

Each whole-macro transient starts from an operating point and leads with a
warm-up frame whose code is dropped. Each core transient of the trim search
leads with at least 1 us of unmeasured cases, which repeat its last cases.

## 5. Layout of the repository

The folders are listed in the table below.

| Folder    | Contents |
|-----------|----------|
| spice/    | block subcircuits, one a file |
| benches/  | ngspice decks and the mode-change configuration |
| rtl/      | sequencer, its co-simulation wrapper and synthesis |
| hawca/    | Python measurements, trim procedure and command benches |
| signoff/  | configuration, locked limits and the pending list |
| tests/    | unit tests, their cases and the planted fault |
| layout/   | layout script of the MDAC core, its picture and the project's own rule check |
| doc/      | design review, design notes and the core's layout picture |
