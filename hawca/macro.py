# ---------------------------------------------------------------------------
# macro.py : transient runs of the whole macro in ngspice
# ---------------------------------------------------------------------------
import math
import os
import re
import subprocess
import sys
from pathlib import Path

from .measure import RecordError, read_record, rising_edges, sample

ROOT = Path(__file__).resolve().parent.parent
KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
LEVELS = [f"spice/{name}.spice" for name in ("mdac_pair", "mdac_core", "hawca_analog", "hawca")]
SEQUENCER_COSIM = "rtl/sequencer_cosim.spice"
SEQUENCER_GATES = "build/rtl/sequencer_gates.spice"
RESET_EDGES = 3          # CLK rising edges with RST_N low
FIRST_C0_EDGE = 5        # the rising edge that starts c0 of frame 0, counted from 1
VCM = 0.6
VREFP = 0.85
VREFN = 0.35
SOURCE_OHM = 1e3
REFERENCE_OHM = 50
EDGE = 100e-12           # bench rise and fall times
LEADS = (1e-9, 0.3e-9, 0.1e-9)
RECORDED = ["res", "vdp", "clk", "eoc", "idd"] + [f"dout{index}" for index in range(8)]


# 100 pS from every node to ground lets the operating point converge (1 TOhm
# did not). Against reltol 1e-4 with T/200 steps, reltol 1e-3 with T/10
# steps moved the pair gains of a trim run by under 0.03 % in a third of the
# time. Trapezoidal integration was faster again but rang on the reference
# nodes and stopped.
SOLVER_OPTIONS = [
    ".option rshunt=1e10 reltol=1e-3 method=gear klu",
]

# The XSPICE bridges force trtol down to 1 unless xtrtol is set. A
# truncation tolerance of 14 (default 7) cut the CPU time by a quarter, but
# whole-macro decks stopped with "Timestep too small" at random points, with
# the booster-pair OTA of doc/design_notes.rst 4.5 (4.6) and again with the
# OTA of 4.22 at slow in fast mode (4.25). The core deck keeps 14, with
# which it runs at every corner in both modes.
MACRO_TRTOL = ".option xtrtol=7"
CORE_TRTOL = ".option trtol=14"


def power_on(prefix, outp, outn):
    """Bench switches that start the core at its working point.

    The operating point leaves the CMFB capacitors empty, so cmc starts near
    ground and both outputs at the supply, and the switched-capacitor CMFB
    takes tens of clock periods to pull them back (over 20 us in low-power
    mode). Starting from there, the low-power core decks crawled at slow and
    fast. These switches hold cmc at vbn, the outputs at vocm and the OTA
    inputs at vcmi for the operating point, where a settled CMFB holds them,
    and open 1 ns into the transient. vocm and vcmi are bias outputs of high
    impedance, which the OTA dragged to 1.0 V and 0.5 V when tied to them
    directly, so the switches take buffered copies of them
    (doc/design_notes.rst 4.19)."""
    return [
        "* power-on state, released at 1 ns",
        "vini  ini 0 pwl(0 1 1n 1 2n 0)",
        f"eini1 ini_cm  0 {prefix}vocm 0 1",
        f"eini2 ini_cmi 0 {prefix}vcmi 0 1",
        f"sini1 {prefix}xcore.cmc {prefix}vbn  ini 0 sinit",
        f"sini2 {outp} ini_cm  ini 0 sinit",
        f"sini3 {outn} ini_cm  ini 0 sinit",
        f"sini4 {prefix}xcore.xp ini_cmi ini 0 sinit",
        f"sini5 {prefix}xcore.xn ini_cmi ini 0 sinit",
        ".model sinit sw vt=0.5 vh=0.1 ron=10 roff=1e13",
    ]


def max_step(fast):
    """Step limit of a macro transient; the clock's own points shorten the steps at its edges."""
    return period(fast) / 10


class SimulationError(RuntimeError):
    """ngspice stopped, or reported an error."""


def period(fast):
    return 100e-9 if int(fast) else 1000e-9


def edge_time(index, fast):
    """Time of CLK rising edge number index (the first is 1)."""
    return index * period(fast)


def frame_edge(frame, cycle, fast):
    """Rising edge that starts cycle c<cycle> of a frame."""
    return edge_time(FIRST_C0_EDGE + 10 * frame + cycle, fast)


# ---------------------------------------------------------------------------
# deck
# ---------------------------------------------------------------------------
def _pwl(points):
    return "pwl(" + " ".join(f"{time:.6e} {value:.6g}" for time, value in points) + ")"


def _steps(values, fast, start_cycle=5):
    """PWL points holding values[f] for frame f, changing in c<start_cycle> of frame f-1."""
    points = [(0.0, values[0])]
    for frame in range(1, len(values)):
        at = frame_edge(frame - 1, start_cycle, fast)
        points += [(at, values[frame - 1]), (at + 1e-9, values[frame])]
    return points


def sequencer_text(folder, gates=False):
    """The sequencer subcircuit, with its compiled model linked into the run folder.

    ngspice lowers the case of sim_args paths, so the model is linked under a
    lower-case name beside the deck."""
    source = ROOT / (SEQUENCER_GATES if gates else SEQUENCER_COSIM)
    if not source.exists():
        raise SimulationError(f"{source} is missing; run make build")
    text = source.read_text()

    def link(match):
        target = Path(match[1].replace("$ROOT", str(ROOT)).replace("${ROOT}", str(ROOT)))
        if not target.exists():
            raise SimulationError(f"{target} is missing; run make build")
        place = Path(folder) / target.name.lower()
        place.unlink(missing_ok=True)
        place.symlink_to(target)
        return f'"./{place.name}"'

    return re.sub(r'"(\$\{?ROOT\}?/[^"]+)"', link, text)


def clock_edges(periods, vdd):
    """PWL points of a clock whose cycle k lasts periods[k], rising at the start of each.

    Extra points 1, 0.3 and 0.1 ns ahead of every edge make the steps into
    the edge short. After a long step into an edge, the first step past it
    failed to converge at any size once d_cosim was in the circuit."""
    def edge(at, before, after):
        return [(at - lead, before) for lead in LEADS] + [(at, before), (at + EDGE, after)]

    points, time = [(0.0, 0.0)], periods[0]
    for length in periods[1:]:
        points += edge(time, 0.0, vdd) + edge(time + length / 2, vdd, 0.0)
        time += length
    return points, time


def steady_clock(fast, cycles, vdd):
    """PWL points of the steady clock for cycles whole periods."""
    return clock_edges([period(fast)] * (cycles + 1), vdd)[0]


def deck(folder, vdd, fast, inputs, trims, frames, header, netlist, sine=None, clock=None, mode=None,
         stop=None):
    """Whole-macro deck: bench sources, DUT, transient and a record of its pins.

    inputs[f] and trims[f] hold for frame f; with sine = (amplitude,
    frequency, phase in degrees) the input is a sine instead. clock and mode, PWL points, replace the
    steady clock and FAST level."""
    cycle = period(fast)
    stop = stop or frame_edge(frames - 1, 9, fast) + 0.75 * cycle
    trims = list(trims) + [trims[-1]] * (frames - len(trims))
    lines = [
        "* whole macro, generated by hawca/macro.py",
        f'.include "{header}"',
        f'.include "{netlist}"',
        *[f'.include "{ROOT / level}"' for level in LEVELS],
        sequencer_text(folder),
        f'.include "{KIT_CELLS}"',
        "",
        "* supplies and references",
        f"vdd   vdd 0 {vdd}",
        f"vrp   vrp_s 0 {VREFP}",
        f"vrn   vrn_s 0 {VREFN}",
        f"vcm   vcm_s 0 {VCM}",
        f"rrp   vrp_s vrefp {REFERENCE_OHM}",
        f"rrn   vrn_s vrefn {REFERENCE_OHM}",
        f"rcm   vcm_s vcm {REFERENCE_OHM}",
        "",
        "* clock, reset and mode",
        f"vclk  clk_s 0 {_pwl(clock or steady_clock(fast, math.ceil(stop / cycle), vdd))}",
        "rclk  clk_s clk 50",
        f"vrst  rst_s 0 pwl(0 0 {(RESET_EDGES + 0.25) * cycle} 0 {(RESET_EDGES + 0.25) * cycle + EDGE} {vdd})",
        "rrst  rst_s rst_n 50",
        f"vfast fast 0 {_pwl(mode)}" if mode else f"vfast fast 0 {vdd if int(fast) else 0}",
        "",
        "* gain trim",
    ]
    for bit in range(4):
        levels = [vdd * ((code >> bit) & 1) for code in trims]
        lines.append(f"vtrim{bit} trim{bit} 0 {_pwl(_steps(levels, fast))}")
    lines += ["", "* input, through 1 kOhm a side"]
    if sine:
        amplitude, frequency, phase = (*sine, 0.0)[:3]
        lines += [f"vinp  vinp_s 0 sin({VCM} {amplitude / 2} {frequency} 0 0 {phase:.6f})",
                  f"vinn  vinn_s 0 sin({VCM} {-amplitude / 2} {frequency} 0 0 {phase:.6f})"]
    else:
        lines += [f"vinp  vinp_s 0 {_pwl([(t, VCM + v / 2) for t, v in _steps(inputs, fast)])}",
                  f"vinn  vinn_s 0 {_pwl([(t, VCM - v / 2) for t, v in _steps(inputs, fast)])}"]
    lines += [
        f"rinp  vinp_s vinp {SOURCE_OHM}",
        f"rinn  vinn_s vinn {SOURCE_OHM}",
        "",
        "* macro, outputs loaded by 20 fF",
        "xdut vdd 0 vinp vinn vrefp vrefn vcm clk rst_n fast trim0 trim1 trim2 trim3",
        "+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 eoc hawca",
        *[f"cl{index} dout{index} 0 20f" for index in range(8)],
        "cleoc eoc 0 20f",
        "",
        *power_on("xdut.xana.", "xdut.outp", "xdut.outn"),
        "",
        *SOLVER_OPTIONS,
        MACRO_TRTOL,
        f".tran {cycle / 100:.4e} {stop:.6e} 0 {max_step(fast):.4e}",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=9",
        "save v(xdut.outp) v(xdut.outn) v(vinp) v(vinn) v(clk) v(eoc) i(vdd) "
        + " ".join(f"v(dout{index})" for index in range(8)),
        "run",
        "let idd = -i(vdd)",
        "let res = v(xdut.outp) - v(xdut.outn)",
        "let vdp = v(vinp) - v(vinn)",
        "let clk = v(clk)",
        "let eoc = v(eoc)",
        *[f"let dout{index} = v(dout{index})" for index in range(8)],
        "wrdata record.txt " + " ".join(RECORDED),
        "echo run_done",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def ideal_decisions(vd):
    """D1 to D7 and B8 of a perfect converter, each in {-1, 0, +1}."""
    residue, taken = vd, []
    for _ in range(7):
        decision = 1 if residue > 0.125 else -1 if residue < -0.125 else 0
        taken.append(decision)
        residue = 2 * residue - decision * 0.5
    return taken + [1 if residue > 0 else -1]


def sequencer_deck(folder, vdd, fast, vd, frames, header, netlist, stop):
    """The synthesised sequencer alone, fed the decisions of a steady input.

    The comparator outputs change 2 ns into ph2 of c1 to c8 and read D = 0
    in c9 and c0. Each output carries about the load that the decode or a
    pin puts on it."""
    cycle = period(fast)
    per_cycle = [0] + ideal_decisions(vd) + [0]
    points = {"ch": [(0.0, 0.0)], "cl": [(0.0, vdd)]}
    for frame in range(frames):
        for index, decision in enumerate(per_cycle):
            at = frame_edge(frame, index, fast) + cycle / 2 + 2e-9
            for name, level in (("ch", decision > 0), ("cl", decision >= 0)):
                points[name] += [(at, points[name][-1][1]), (at + EDGE, vdd * level)]
    outputs = ["amp_a", "track", "unity", "zthr", "fast_bias"] + [f"dout{index}" for index in range(8)] + ["eoc"]
    lines = [
        "* synthesised sequencer alone, generated by hawca/macro.py",
        f'.include "{header}"',
        f'.include "{netlist}"',
        sequencer_text(folder, gates=True),
        f'.include "{KIT_CELLS}"',
        "",
        f"vdd   vdd 0 {vdd}",
        f"vclk  clk_s 0 {_pwl(steady_clock(fast, math.ceil(stop / cycle), vdd))}",
        "rclk  clk_s clk 50",
        f"vrst  rst_s 0 pwl(0 0 {(RESET_EDGES + 0.25) * cycle} 0 {(RESET_EDGES + 0.25) * cycle + EDGE} {vdd})",
        "rrst  rst_s rst_n 50",
        f"vfast fast 0 {vdd if int(fast) else 0}",
        f"vch   ch 0 {_pwl(points['ch'])}",
        f"vcl   cl 0 {_pwl(points['cl'])}",
        "xseq clk rst_n fast ch cl amp_a track unity zthr fast_bias",
        "+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 eoc vdd 0 sequencer",
        *[f"cl_{name} {name} 0 {'20f' if name.startswith(('dout', 'eoc')) else '10f'}" for name in outputs],
        "",
        *SOLVER_OPTIONS,
        f".tran {cycle / 100:.4e} {stop:.6e} 0 {max_step(fast):.4e}",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=9",
        "save i(vdd)",
        "run",
        "let idd = -i(vdd)",
        "wrdata record.txt idd",
        "echo run_done",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


ERRORS = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b|error:|simulation\(s\) aborted|Timestep too small|"
                    r"Unable to open|no such command|Too (few|many) parameters|could not find a valid modelname", re.M)


def _simulate(folder, name, text, minutes):
    """One ngspice run of text as folder/name.sp; the failure found, or None."""
    deck_path = folder / f"{name}.sp"
    deck_path.write_text(text)
    log_path = folder / f"{name}.log"
    (folder / "record.txt").unlink(missing_ok=True)
    with open(log_path, "w") as log:
        try:
            done = subprocess.run(["ngspice", "-b", deck_path.name], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                                  timeout=minutes * 60)
        except subprocess.TimeoutExpired:
            return f"{deck_path} ran over {minutes} minutes"
    log_text = log_path.read_text(errors="replace")
    found = ERRORS.search(log_text)
    if done.returncode != 0 or found or "run_done" not in log_text:
        reason = found[0] if found else f"exit code {done.returncode}"
        return f"ngspice failed on {deck_path}: {reason}; see {log_path}"
    return None


def _shorter_step(text, factor=0.9):
    """The deck with the step limit of its .tran line scaled by factor."""
    def scale(match):
        return f"{match[1]}{float(match[2]) * factor:.4e}"
    shorter, count = re.subn(r"^(\.tran\s+\S+\s+\S+\s+\S+\s+)(\S+)", scale, text, count=1, flags=re.M)
    if not count:
        raise SimulationError("the deck has no .tran line with a step limit to shorten")
    return shorter


def run(folder, text, name="macro", minutes=20, recorded=None):
    """Run a deck in its own folder; return the record read back.

    A deck that stops with "Timestep too small" is run once more with a
    step limit 10 % shorter. Whether such a deck fails depends even on
    where ngspice's stderr goes (a trim deck at slow failed with stderr
    joined to stdout and ran through with it apart, each every time), so
    the failure lies in the simulator's own state, not in the circuit.
    Both runs stay in the folder, and the rerun is reported."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    failure = _simulate(folder, name, text, minutes)
    if failure and "Timestep too small" in failure:
        print(f"{name}.sp stopped on a time step (see {name}.log); rerun as {name}_rerun.sp with a step limit "
              f"10 % shorter", file=sys.stderr)
        failure = _simulate(folder, f"{name}_rerun", _shorter_step(text), minutes)
    if failure:
        raise SimulationError(failure)
    return read_record(folder / "record.txt", list(recorded or RECORDED))


def check_frames(record, vdd, fast, frames):
    """EOC pulses where the frame plan puts them, one a frame."""
    edges = rising_edges(record["time"], record["eoc"], vdd / 2)
    expected = [frame_edge(frame, 9, fast) for frame in range(frames)]
    if len(edges) != frames:
        raise RecordError(f"{len(edges)} EOC pulses for {frames} frames")
    for edge, planned in zip(edges, expected):
        if abs(edge - planned) > 0.5 * period(fast):
            raise RecordError(f"EOC at {edge:.4g} s, planned at {planned:.4g} s")
    return edges


def residues(record, frame, fast, guard=2e-9):
    """Residues r0, r1, r2 held at the end of c1, c2 and c3 ph2 of a frame."""
    return tuple(float(sample(record["time"], record["res"], frame_edge(frame, cycle, fast) - guard)[0])
                 for cycle in (2, 3, 4))


def sampled_inputs(record, frames, fast, guard=0.5e-9):
    """VINP - VINN at the pins when pair A opens, at the end of c0."""
    return [float(sample(record["time"], record["vdp"], frame_edge(frame, 1, fast) - guard)[0]) for frame in range(frames)]


def environment():
    """Corner and folders that signoff hands a command bench."""
    try:
        return {"header": os.environ["SIGNOFF_HEADER"], "netlist": os.environ["SIGNOFF_NETLIST"],
                "folder": os.environ["SIGNOFF_DIR"], "vdd": float(os.environ["SIGNOFF_VDD"]),
                "fast": int(float(os.environ.get("SIGNOFF_FAST", "1"))), "corner": os.environ.get("SIGNOFF_CORNER", "")}
    except KeyError as missing:
        raise SystemExit(f"not run by signoff: {missing} is not set") from None
