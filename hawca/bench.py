# ---------------------------------------------------------------------------
# bench.py : conv, sine and trim benches of the whole macro
# ---------------------------------------------------------------------------
import argparse
import math
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import core, macro, trim
from .measure import LSB, average, code_errors, codes_at_eoc, ideal_code, pair_gains

CONV_CODES = [1, 18, 35, 52, 68, 85, 102, 119, 136, 153, 170, 186, 203, 220, 237, 254]
OVERRANGE = [-0.6, 0.6]
POWER_INPUT = 0.2
TRIM_INPUTS = [-0.03, 0.03]    # decisions D1 and D2 are zero at both
PLACE_CODE = 0
SINE_AMPLITUDE = 0.45
SINE_BIN = 7 / 16
WARMUP_FRAMES = 1


def conv_inputs():
    """Vd at c + 0.2 LSB on odd codes and c + 0.8 LSB on even codes.

    These sit off every threshold, and each lies within 0.25 LSB of the code
    edge on the side where losing D7 and B8 moves S by 2 from the ideal."""
    return [-0.5 + (code + (0.2 if code % 2 else 0.8)) * LSB for code in CONV_CODES]


# ---------------------------------------------------------------------------
# trim
# ---------------------------------------------------------------------------
def deck_gains(setting, codes, folder):
    """Gains (gain_a, gain_b) of each code in codes, in their order, from one core transient."""
    cases = [(code, vd) for code in codes for vd in TRIM_INPUTS]
    folder.mkdir(parents=True, exist_ok=True)
    record = core.run(folder, setting["vdd"], setting["fast"], cases, setting["header"], setting["netlist"])
    return [pair_gains(core.residues(record, 2 * index, setting["fast"]),
                       core.residues(record, 2 * index + 1, setting["fast"]))
            for index in range(len(codes))]


def gain_runner(setting, tag):
    """measure(codes) for trim.search: core transients side by side, two cases a code.

    The codes of a step are split over setting["transients"] transients.
    Each transient pays the core's settling again, but a lone transient
    would leave the cores that the conversions use idle through the search."""
    steps = []

    def measure(codes):
        steps.append(codes)
        parts = split(codes, setting["transients"])
        jobs = [lambda part=part, index=index:
                dict(zip(part, deck_gains(setting, part, Path(setting["folder"]) / f"{tag}{len(steps)}_{index + 1}")))
                for index, part in enumerate(parts)]
        gains = {}
        for part_gains in in_parallel(setting, jobs):
            gains.update(part_gains)
        for code in codes:
            print(f"trim code {code}: gain_a {gains[code][0]:.5f} gain_b {gains[code][1]:.5f}", file=sys.stderr)
        return gains

    return measure


def run_trim(setting):
    code, before, after = trim.search(gain_runner(setting, "trim"))
    print(f"trim_code = {code}")
    print(f"err_before_pct = {trim.worst_error_pct(before):.4f}")
    print(f"err_after_pct = {trim.worst_error_pct(after):.4f}")
    print(f"pair_diff_pct = {trim.pair_difference_pct(after):.4f}")
    return code


def run_place(setting):
    """Gains of one code as the first case of a core deck and as the case after it.

    The trim search reads a code from whichever place it has in its deck,
    so the two places must give the same gains."""
    first, later = deck_gains(setting, [PLACE_CODE, PLACE_CODE], Path(setting["folder"]) / "place")
    for name, gains in (("first", first), ("later", later)):
        print(f"{name}_gain_a = {gains[0]:.5f}")
        print(f"{name}_gain_b = {gains[1]:.5f}")
    print(f"shift_pct = {max(abs(one - two) for one, two in zip(first, later)) / 2 * 100:.4f}")


# ---------------------------------------------------------------------------
# conversions
# ---------------------------------------------------------------------------
def transient(setting, code, frames, tag, inputs=None, sine=None):
    """Codes and sampled inputs of one whole-macro transient.

    A warm-up frame on the first input leads, and its code is dropped: the
    first frame after the operating point read one code off while VCMI and
    VOCM settled."""
    start = time.monotonic()
    folder = Path(setting["folder"]) / tag
    folder.mkdir(parents=True, exist_ok=True)
    total = frames + WARMUP_FRAMES
    inputs = [inputs[0]] * WARMUP_FRAMES + list(inputs) if inputs else [0.0] * total
    text = macro.deck(folder, setting["vdd"], setting["fast"], inputs, [code], total, setting["header"],
                      setting["netlist"], sine=sine)
    record = macro.run(folder, text, tag)
    macro.check_frames(record, setting["vdd"], setting["fast"], total)
    _, codes = codes_at_eoc(record, setting["vdd"], macro.period(setting["fast"]))
    sampled = macro.sampled_inputs(record, total, setting["fast"])
    print(f"transient {tag}: {frames} frames in {time.monotonic() - start:.0f} s", file=sys.stderr)
    return codes[WARMUP_FRAMES:], sampled[WARMUP_FRAMES:]


def in_parallel(setting, jobs):
    """Run the transients of jobs, each a zero-argument call, at most setting["transients"] at a time."""
    with ThreadPoolExecutor(max_workers=min(setting["transients"], len(jobs))) as pool:
        return [future.result() for future in [pool.submit(job) for job in jobs]]


def split(items, count):
    """items in at most count runs of consecutive ones, the longer runs first."""
    size = math.ceil(len(items) / count)
    return [items[start:start + size] for start in range(0, len(items), size)]


def convert(setting, inputs, code, tag):
    """Codes of the inputs, one frame each, in transients run side by side."""
    parts = split(inputs, setting["transients"])
    jobs = [lambda part=part, index=index: transient(setting, code, len(part), f"{tag}{index + 1}", inputs=part)
            for index, part in enumerate(parts)]
    codes = [got for part_codes, _ in in_parallel(setting, jobs) for got in part_codes]
    for vd, got in zip(inputs, codes):
        print(f"input {vd:+.6f} V: code {got}, ideal {ideal_code(vd)}", file=sys.stderr)
    return codes


def run_conv(setting):
    code = run_trim(setting)
    inputs = conv_inputs()
    code_error, sum_error = code_errors(inputs, convert(setting, inputs, code, "conv"))
    print(f"max_code_err = {code_error}")
    print(f"sum_err = {sum_error}")


def run_overrange(setting):
    """Inputs beyond full scale saturate at codes 0 and 255; no trim bears on it."""
    codes = convert(setting, OVERRANGE, 0, "overrange")
    print(f"code_err = {max(abs(got - ideal_code(vd)) for vd, got in zip(OVERRANGE, codes))}")


def run_sine(setting):
    """16 back-to-back conversions of the sine, split over transients run side by side.

    Each later transient starts the sine at the phase that the earlier ones
    reached, so the 16 frames sample one continuous tone."""
    code = run_trim(setting)
    cycle = macro.period(setting["fast"])
    frequency = SINE_BIN / (10 * cycle)
    jobs = []
    for index, part in enumerate(split(range(16), setting["transients"])):
        # frame k of this transient samples at frame k + part[0] of one long run
        phase = 360.0 * frequency * (part[0] - WARMUP_FRAMES) * 10 * cycle
        jobs.append(lambda index=index, size=len(part), phase=phase:
                    transient(setting, code, size, f"sine{index + 1}", sine=(SINE_AMPLITUDE, frequency, phase)))
    results = in_parallel(setting, jobs)
    codes = [got for part_codes, _ in results for got in part_codes]
    inputs = [vd for _, part_inputs in results for vd in part_inputs]
    for vd, got in zip(inputs, codes):
        print(f"input {vd:+.6f} V: code {got}, ideal {ideal_code(vd)}", file=sys.stderr)
    code_error, sum_error = code_errors(inputs, codes)
    print(f"max_code_err = {code_error}")
    print(f"sum_err = {sum_error}")


def run_power(setting):
    """Supply power over three whole frames a mode, after a warm-up frame.

    The macro runs with the sequencer RTL in d_cosim, and the synthesised
    sequencer runs alone on the same clock and decisions, so a mode costs
    two transients, run side by side. Both are averaged from the edge
    that starts c0 of frame 1 to the end of frame 3. The sequencer's output
    buffers appear in both runs, so the sum errs high by their share."""
    vdd, frames = setting["vdd"], WARMUP_FRAMES + 3
    first, last = macro.FIRST_C0_EDGE + 10 * WARMUP_FRAMES, macro.FIRST_C0_EDGE + 10 * frames

    def window(fast):
        return macro.edge_time(first, fast), macro.edge_time(last, fast)

    def analog(fast):
        folder = Path(setting["folder"]) / f"power_fast{fast}"
        folder.mkdir(parents=True, exist_ok=True)
        stop = macro.edge_time(last, fast) + 0.1 * macro.period(fast)
        text = macro.deck(folder, vdd, fast, [POWER_INPUT] * frames, [0], frames, setting["header"],
                          setting["netlist"], stop=stop)
        record = macro.run(folder, text, "power")
        return average(record["time"], vdd * record["idd"], *window(fast))

    def sequencer(fast):
        folder = Path(setting["folder"]) / f"sequencer_fast{fast}"
        folder.mkdir(parents=True, exist_ok=True)
        stop = macro.edge_time(last, fast) + 0.1 * macro.period(fast)
        text = macro.sequencer_deck(folder, vdd, fast, POWER_INPUT, frames, setting["header"], setting["netlist"], stop)
        record = macro.run(folder, text, "sequencer", recorded=["idd"])
        return average(record["time"], vdd * record["idd"], *window(fast))

    fast_w, lp_w, seq_fast_w, seq_lp_w = in_parallel(setting, [lambda: analog(1), lambda: analog(0),
                                                               lambda: sequencer(1), lambda: sequencer(0)])
    print(f"sequencer_fast_uw = {seq_fast_w * 1e6:.3f}")
    print(f"sequencer_lp_uw = {seq_lp_w * 1e6:.3f}")
    print(f"fast_mw = {(fast_w + seq_fast_w) * 1e3:.5f}")
    print(f"lp_mw = {(lp_w + seq_lp_w) * 1e3:.5f}")


def run_mode_change(setting):
    """FAST and CLK change together in mid-frame, fast to low power and back."""
    vdd, frames = setting["vdd"], 6
    fast_cycle, slow_cycle = macro.period(1), macro.period(0)
    first = macro.FIRST_C0_EDGE
    # cycle k lasts periods[k]; down in c5 of frame 1, up in c5 of frame 3, so
    # frames 1 to 4 lose their EOC and frames 0 and 5 keep theirs
    down, up = first + 15, first + 35
    periods = [fast_cycle] * down + [slow_cycle] * (up - down) + [fast_cycle] * (first + 10 * frames + 2 - up)
    clock, stop = macro.clock_edges(periods, vdd)
    switch_down = sum(periods[:down]) - fast_cycle / 4
    switch_up = sum(periods[:up]) - slow_cycle / 4
    mode = [(0.0, vdd), (switch_down, vdd), (switch_down + macro.EDGE, 0.0), (switch_up, 0.0), (switch_up + macro.EDGE, vdd)]
    vd = conv_inputs()[7]
    folder = Path(setting["folder"]) / "mode"
    folder.mkdir(parents=True, exist_ok=True)
    text = macro.deck(folder, vdd, 1, [vd] * frames, [0], frames, setting["header"], setting["netlist"],
                      clock=clock, mode=mode, stop=stop)
    record = macro.run(folder, text, "mode", minutes=30)
    edges, codes = codes_at_eoc(record, vdd, fast_cycle)
    starts = [sum(periods[:first + 10 * frame + 9]) for frame in range(frames)]
    marked = [min(range(frames), key=lambda frame: abs(starts[frame] - edge)) for edge in edges]
    for frame, code in zip(marked, codes):
        print(f"EOC of frame {frame}: code {code}, ideal {ideal_code(vd)}", file=sys.stderr)
    print(f"eoc_count = {len(codes)}")
    print(f"eoc_frames = {sum(1 << frame for frame in marked)}")
    print(f"max_code_err = {max(abs(code - ideal_code(vd)) for code in codes) if codes else 999}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m hawca.bench")
    parser.add_argument("bench", choices=["conv", "overrange", "sine", "trim", "place", "power", "mode"])
    parser.add_argument("--transients", type=int, default=1, help="transients run side by side, at most one a core")
    args = parser.parse_args(argv)
    setting = macro.environment()
    setting["transients"] = max(1, min(args.transients, len(os.sched_getaffinity(0))))
    benches = {"conv": run_conv, "overrange": run_overrange, "sine": run_sine, "trim": run_trim, "place": run_place,
               "power": run_power, "mode": run_mode_change}
    benches[args.bench](setting)


if __name__ == "__main__":
    main()
