# ---------------------------------------------------------------------------
# bench.py : conv, sine and trim benches of the whole macro
# ---------------------------------------------------------------------------
import argparse
import math
import sys
from pathlib import Path

from . import macro, trim
from .measure import LSB, code_errors, codes_at_eoc, ideal_code, pair_gains

CONV_CODES = [1, 18, 35, 52, 68, 85, 102, 119, 136, 153, 170, 186, 203, 220, 237, 254]
OVERRANGE = [-0.6, 0.6]
TRIM_INPUTS = [-0.03, 0.03]    # decisions D1 and D2 are zero at both
SINE_AMPLITUDE = 0.45
SINE_BIN = 7 / 16


def conv_inputs():
    """Vd = -0.5 V + (c + 0.3) LSB, so that no decision sits on a threshold."""
    return [-0.5 + (code + 0.3) * LSB for code in CONV_CODES]


# ---------------------------------------------------------------------------
# trim
# ---------------------------------------------------------------------------
def gain_runner(setting, tag):
    """measure(codes) for trim.search: one transient, two frames a code."""
    runs = []

    def measure(codes):
        runs.append(codes)
        inputs = [vd for _ in codes for vd in TRIM_INPUTS]
        trims = [code for code in codes for _ in TRIM_INPUTS]
        frames = len(inputs)
        folder = Path(setting["folder"]) / f"{tag}{len(runs)}"
        folder.mkdir(parents=True, exist_ok=True)
        text = macro.deck(folder, setting["vdd"], setting["fast"], inputs, trims, frames, setting["header"], setting["netlist"])
        record = macro.run(folder, text, "trim")
        macro.check_frames(record, setting["vdd"], setting["fast"], frames)
        gains = {}
        for index, code in enumerate(codes):
            low = macro.residues(record, 2 * index, setting["fast"])
            high = macro.residues(record, 2 * index + 1, setting["fast"])
            gains[code] = pair_gains(low, high)
            print(f"trim code {code}: gain_a {gains[code][0]:.5f} gain_b {gains[code][1]:.5f}", file=sys.stderr)
        return gains

    return measure


def run_trim(setting):
    code, before, after = trim.search(gain_runner(setting, "trim"))
    print(f"trim_code = {code}")
    print(f"err_before_pct = {trim.worst_error_pct(before):.4f}")
    print(f"err_after_pct = {trim.worst_error_pct(after):.4f}")
    return code


# ---------------------------------------------------------------------------
# conversions
# ---------------------------------------------------------------------------
def run_conv(setting):
    code = run_trim(setting)
    inputs = conv_inputs() + OVERRANGE
    frames = len(inputs)
    folder = Path(setting["folder"]) / "conv"
    folder.mkdir(parents=True, exist_ok=True)
    text = macro.deck(folder, setting["vdd"], setting["fast"], inputs, [code], frames, setting["header"], setting["netlist"])
    record = macro.run(folder, text, "conv")
    macro.check_frames(record, setting["vdd"], setting["fast"], frames)
    _, codes = codes_at_eoc(record, setting["vdd"], macro.period(setting["fast"]))
    count = len(CONV_CODES)
    for vd, got in zip(inputs, codes):
        print(f"input {vd:+.6f} V: code {got}, ideal {ideal_code(vd)}", file=sys.stderr)
    code_error, sum_error = code_errors(inputs[:count], codes[:count])
    print(f"max_code_err = {code_error}")
    print(f"sum_err = {sum_error}")
    print(f"overrange_err = {max(abs(got - ideal_code(vd)) for vd, got in zip(inputs[count:], codes[count:]))}")


def run_sine(setting):
    code = run_trim(setting)
    frames = 16
    rate = 1 / (10 * macro.period(setting["fast"]))
    folder = Path(setting["folder"]) / "sine"
    folder.mkdir(parents=True, exist_ok=True)
    text = macro.deck(folder, setting["vdd"], setting["fast"], [0.0] * frames, [code], frames, setting["header"],
                      setting["netlist"], sine=(SINE_AMPLITUDE, SINE_BIN * rate))
    record = macro.run(folder, text, "sine")
    macro.check_frames(record, setting["vdd"], setting["fast"], frames)
    _, codes = codes_at_eoc(record, setting["vdd"], macro.period(setting["fast"]))
    inputs = macro.sampled_inputs(record, frames, setting["fast"])
    for vd, got in zip(inputs, codes):
        print(f"input {vd:+.6f} V: code {got}, ideal {ideal_code(vd)}", file=sys.stderr)
    code_error, sum_error = code_errors(inputs, codes)
    print(f"max_code_err = {code_error}")
    print(f"sum_err = {sum_error}")


def run_mode_change(setting):
    """FAST and CLK change together in mid-frame, fast to low power and back."""
    vdd, frames = setting["vdd"], 9
    fast_cycle, slow_cycle = macro.period(1), macro.period(0)
    first = macro.FIRST_C0_EDGE
    # cycle k lasts periods[k]; frames 0-2 fast, the switch in c5 of frame 2, back in c5 of frame 5
    down, up = first + 25, first + 55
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
    parser.add_argument("bench", choices=["conv", "sine", "trim", "mode"])
    args = parser.parse_args(argv)
    setting = macro.environment()
    {"conv": run_conv, "sine": run_sine, "trim": run_trim, "mode": run_mode_change}[args.bench](setting)


if __name__ == "__main__":
    main()
