# ---------------------------------------------------------------------------
# test_measure.py : known answers for codes, errors and residue gains
# ---------------------------------------------------------------------------
import math
from pathlib import Path

import numpy as np
import pytest

from hawca.bench import conv_inputs
from hawca.measure import (LSB, RecordError, average, code_errors, codes_at_eoc, ideal_code, ideal_sum, pair_gains,
                           read_record, rising_edges, worst)

CASES = Path(__file__).resolve().parent / "cases"
NAMES = ["eoc"] + [f"dout{index}" for index in range(8)]
VDD = 1.2
PERIOD = 100e-9
KNOWN = [1, 85, 170, 254]


def centre(code):
    return -0.5 + (code + 0.3) * LSB


def residues(vd):
    """Ideal residues r0 to r7 of the frame and the decisions D1 to D7 taken on them."""
    values, taken = [vd], []
    for _ in range(7):
        decision = 1 if values[-1] > 0.125 else -1 if values[-1] < -0.125 else 0
        taken.append(decision)
        values.append(2 * values[-1] - decision * 0.5)
    return values, taken


def decisions(vd, keep=8):
    """Ideal redundant sum of the frame, with the last 8 - keep decisions lost."""
    values, taken = residues(vd)
    total = sum(decision * 2 ** (7 - index) * (index + 1 < keep) for index, decision in enumerate(taken))
    return total + (1 if values[-1] > 0 else -1) * (keep > 7)


# ---------------------------------------------------------------------------
# ideal references
# ---------------------------------------------------------------------------
def test_ideal_code_edges():
    assert ideal_code(-0.5) == 0
    assert ideal_code(-0.5 + LSB - 1e-9) == 0
    assert ideal_code(-0.5 + LSB + 1e-9) == 1
    assert ideal_code(0.0) == 128
    assert ideal_code(0.4999) == 255
    assert ideal_code(0.6) == 255 and ideal_code(-0.6) == 0


def test_redundant_sum_matches_ideal_code():
    for code in range(256):
        vd = centre(code)
        assert decisions(vd) == ideal_sum(vd) == 2 * code - 255


# ---------------------------------------------------------------------------
# records
# ---------------------------------------------------------------------------
def test_known_codes():
    record = read_record(CASES / "known_codes.txt", NAMES)
    edges, codes = codes_at_eoc(record, VDD, PERIOD)
    assert codes == KNOWN
    assert list(edges) == pytest.approx([(10 * frame + 9) * PERIOD for frame in range(4)], abs=PERIOD / 10)
    assert code_errors([centre(code) for code in KNOWN], codes) == (0, 0)


def test_reversed_bit_order_fails():
    record = read_record(CASES / "reversed_bits.txt", NAMES)
    _, codes = codes_at_eoc(record, VDD, PERIOD)
    assert codes == [int(f"{code:08b}"[::-1], 2) for code in KNOWN]
    code_error, sum_error = code_errors([centre(code) for code in KNOWN], codes)
    assert code_error > 1 and sum_error > 1


def test_truncated_record_fails():
    record = read_record(CASES / "truncated.txt", NAMES)
    with pytest.raises(RecordError, match="ends inside an EOC pulse"):
        codes_at_eoc(record, VDD, PERIOD)


def test_garbled_record_fails():
    with pytest.raises(RecordError, match="not a number"):
        read_record(CASES / "garbled.txt", NAMES)


def test_missing_record_and_column_fail(tmp_path):
    with pytest.raises(RecordError, match="cannot read"):
        read_record(tmp_path / "absent.txt", NAMES)
    (tmp_path / "short.txt").write_text("time eoc\n0 0\n1e-9 0\n")
    with pytest.raises(RecordError, match="no column dout0"):
        read_record(tmp_path / "short.txt", NAMES)


def test_fewer_codes_than_inputs_fail():
    with pytest.raises(RecordError):
        code_errors([0.0, 0.1], [128])


def test_rising_edges_only():
    time = [0, 1, 2, 3, 4, 5]
    wave = [0, 1, 1, 0, 0, 1]
    import numpy as np
    assert list(rising_edges(np.array(time, float), np.array(wave, float), 0.5)) == [0.5, 4.5]


# ---------------------------------------------------------------------------
# code and sum errors
# ---------------------------------------------------------------------------
def test_lost_last_decisions_fail_the_sum_check():
    inputs = conv_inputs()
    whole = [decisions(vd) for vd in inputs]
    lost = [decisions(vd, keep=7) for vd in inputs]
    assert lost != whole
    assert code_errors(inputs, [(s + 255) // 2 for s in whole], whole) == (0, 1)
    _, sum_error = code_errors(inputs, [(s + 255) // 2 for s in lost], lost)
    assert sum_error >= 2


def test_conv_inputs_sit_off_every_threshold():
    for vd in conv_inputs():
        values, _ = residues(vd)
        assert min(abs(abs(value) - 0.125) for value in values[:7]) > 10e-3
        assert abs(values[7]) > 10e-3


def test_worst_in_both_orders():
    assert worst([0.2, -0.5]) == -0.5
    assert worst([-0.5, 0.2]) == -0.5
    assert worst([3, 1]) == 3 and worst([1, 3]) == 3
    first = code_errors([centre(10), centre(20)], [12, 20])
    second = code_errors([centre(20), centre(10)], [20, 12])
    assert first == second == (2, 4)
    with pytest.raises(RecordError):
        worst([])
    with pytest.raises(RecordError):
        worst([1.0, math.nan])


# ---------------------------------------------------------------------------
# residue gains
# ---------------------------------------------------------------------------
def test_pair_gains_known_answer():
    gain_a, gain_b = 1.99, 1.97
    low_in, high_in = -0.03, 0.03
    offset = 0.004

    def frame(vd):
        r0 = vd + offset
        r1 = gain_b * r0 + offset
        return r0, r1, gain_a * r1 + offset

    assert pair_gains(frame(low_in), frame(high_in)) == pytest.approx((gain_a, gain_b), rel=1e-9)
    assert pair_gains(frame(high_in), frame(low_in)) == pytest.approx((gain_a, gain_b), rel=1e-9)


def test_pair_gains_needs_two_inputs():
    with pytest.raises(RecordError):
        pair_gains((0.01, 0.02, 0.04), (0.01, 0.02, 0.04))


# ---------------------------------------------------------------------------
# averages
# ---------------------------------------------------------------------------
def test_average_of_trapezoid():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    wave = np.array([0.0, 2.0, 2.0, 0.0, 0.0])
    assert average(time, wave, 0.0, 4.0) == pytest.approx(1.0)
    assert average(time, wave, 1.0, 2.0) == pytest.approx(2.0)
    assert average(time, wave, 0.5, 1.5) == pytest.approx(1.75)
    assert average(time, wave, 3.0, 4.0) == pytest.approx(0.0, abs=1e-12)


def test_average_outside_record_fails():
    time = np.array([0.0, 1.0])
    with pytest.raises(RecordError):
        average(time, np.array([1.0, 1.0]), 0.5, 2.0)
    with pytest.raises(RecordError):
        average(time, np.array([1.0, 1.0]), 0.8, 0.2)
