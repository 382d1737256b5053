# ---------------------------------------------------------------------------
# trim.py : gain-trim search over the 4-bit code
# ---------------------------------------------------------------------------
CODES = range(16)


def error_pct(gain):
    """|G/2 - 1| in percent."""
    return abs(gain / 2 - 1) * 100


def worst_error_pct(gains):
    """Error of the worse pair, from (gain_a, gain_b)."""
    return max(error_pct(gain) for gain in gains)


def pair_difference_pct(gains):
    """|G_A - G_B| / 2 in percent, from (gain_a, gain_b)."""
    gain_a, gain_b = gains
    return abs(gain_a - gain_b) / 2 * 100


def interpolate(gains_low, gains_high, low=0, high=15):
    """Gains of both pairs at every code, straight between two measured codes."""
    table = {}
    for code in CODES:
        share = (code - low) / (high - low)
        table[code] = tuple(a + share * (b - a) for a, b in zip(gains_low, gains_high))
    return table


def pick(table):
    """The code whose worse pair lies nearest a gain of two; the lower code on a tie."""
    if not table:
        raise ValueError("no trim codes to pick from")
    return min(sorted(table), key=lambda code: worst_error_pct(table[code]))


def neighbours(code):
    return [one for one in (code - 1, code, code + 1) if one in CODES]


def search(measure):
    """Trim procedure: measure at codes 0 and 15, interpolate, confirm.

    measure(codes) returns {code: (gain_a, gain_b)} from one transient.
    Returns (chosen code, gains at code 0, gains at the chosen code)."""
    ends = measure([0, 15])
    guess = pick(interpolate(ends[0], ends[15]))
    confirmed = measure(neighbours(guess))
    chosen = pick(confirmed)
    return chosen, ends[0], confirmed[chosen]
