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

The table below gives the state of each row of the specification. Figures
come from the runs named beside them, at the typical corner unless stated.
Every row that is not met, or not built yet, stands in `signoff/pending`.

| Row | Limit | Figure | Source | Run |
|-----|-------|--------|--------|-----|
| conv (16 DC inputs after trim) | 1 code | not yet run | schematic | `signoff run signoff/hawca.toml` |

## 2. Use

Two commands set up and run everything on a fresh machine (Debian with the
tools listed below). The first builds the sequencer and runs a demonstration
conversion of the 16 DC inputs at typical in fast mode. The second installs
the Python packages, builds, runs the unit tests and signs off.

```
make setup demo
make setup test
```

`.ci/run` runs the second command after installing `make` and `patch`.

The tools that the project needs are ngspice 45 with d_cosim and Icarus
support, Icarus Verilog, Yosys, the IHP SG13G2 PDK under `$PDK_ROOT`, Python 3
with NumPy and pytest, and `signoff`.

## 3. Sign-off

`signoff` is the sign-off tool that the project needs. `signoff run
signoff/hawca.toml` runs every bench of the configuration at the typical,
slow, slow-cold and fast corners and holds each figure to the locked limits in
`signoff/hawca.limits.toml`. Only a last line of `SIGNOFF PASS` is signed off.
A last line of `SIGNOFF OPEN` means that everything that failed is listed in
`signoff/pending`, which CI prints.

## 4. Layout of the repository

The folders are listed in the table below.

| Folder    | Contents |
|-----------|----------|
| spice/    | block subcircuits, one a file |
| benches/  | ngspice decks |
| rtl/      | sequencer, its co-simulation wrapper and synthesis |
| hawca/    | Python measurements, trim procedure and command benches |
| signoff/  | configuration, locked limits and the pending list |
| tests/    | unit tests and their cases |
| doc/      | design review and design notes |
