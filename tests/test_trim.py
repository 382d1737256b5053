# ---------------------------------------------------------------------------
# test_trim.py : trim search on synthetic residues with known answers
# ---------------------------------------------------------------------------
import pytest

from hawca.measure import pair_gains
from hawca.trim import error_pct, interpolate, neighbours, pair_difference_pct, pick, search, worst_error_pct

UNIT = 0.002      # gain step of one trim unit, relative


def synthetic(error_a, error_b):
    """measure(codes) from residues of pairs whose untrimmed gains fall short by error_a and error_b."""
    calls = []

    def gains_at(code):
        return 2 * (1 - error_a + UNIT * code), 2 * (1 - error_b + UNIT * code)

    def measure(codes):
        calls.append(list(codes))
        found = {}
        for code in codes:
            gain_a, gain_b = gains_at(code)

            def frame(vd):
                r0 = vd + 0.003
                r1 = gain_b * r0 - 0.001
                return r0, r1, gain_a * r1 + 0.002

            found[code] = pair_gains(frame(-0.03), frame(0.03))
        return found

    return measure, calls


def test_error_pct_known():
    assert error_pct(2.0) == 0
    assert error_pct(1.98) == pytest.approx(1.0)
    assert error_pct(2.04) == pytest.approx(2.0)


def test_pair_difference_in_both_orders():
    assert pair_difference_pct((2.004, 1.998)) == pytest.approx(0.3)
    assert pair_difference_pct((1.998, 2.004)) == pytest.approx(0.3)
    assert pair_difference_pct((2.0, 2.0)) == 0


def test_search_finds_known_code():
    # Both pairs 1.0 % short: 5 units give exactly +1.0 %.
    measure, calls = synthetic(0.010, 0.010)
    code, before, after = search(measure)
    assert code == 5
    assert calls == [[0, 15], [4, 5, 6]]
    assert worst_error_pct(before) == pytest.approx(1.0, rel=1e-6)
    assert worst_error_pct(after) == pytest.approx(0.0, abs=1e-6)


def test_search_balances_unequal_pairs_in_both_orders():
    # 0.9 % and 1.5 % short: code 6 leaves +0.3 % and -0.3 %, the least worst pair.
    for first, second in ((0.009, 0.015), (0.015, 0.009)):
        measure, _ = synthetic(first, second)
        code, before, after = search(measure)
        assert code == 6
        assert worst_error_pct(before) == pytest.approx(1.5, rel=1e-6)
        assert worst_error_pct(after) == pytest.approx(0.3, rel=1e-4)


def test_search_clips_at_the_ends():
    measure, calls = synthetic(0.0, 0.0)
    assert search(measure)[0] == 0 and calls[1] == [0, 1]
    measure, calls = synthetic(0.05, 0.05)
    assert search(measure)[0] == 15 and calls[1] == [14, 15]


def test_interpolate_and_pick():
    table = interpolate((1.98, 1.97), (2.04, 2.03))
    assert table[0] == (1.98, 1.97) and table[15] == pytest.approx((2.04, 2.03))
    assert pick({3: (2.01, 1.99), 4: (2.0, 2.0)}) == 4
    assert pick({4: (2.0, 2.0), 3: (2.01, 1.99)}) == 4
    assert neighbours(0) == [0, 1] and neighbours(15) == [14, 15] and neighbours(7) == [6, 7, 8]
    with pytest.raises(ValueError):
        pick({})
