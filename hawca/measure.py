# ---------------------------------------------------------------------------
# measure.py : codes, code errors and residue gains from run records
# ---------------------------------------------------------------------------
import math

import numpy as np

LSB = 1.0 / 256          # V, full scale of 1 V differential
HALF_LSB = LSB / 2       # weight of one unit of S
BITS = 8


class RecordError(ValueError):
    """A record that is missing, truncated or cannot be read."""


# ---------------------------------------------------------------------------
# records
# ---------------------------------------------------------------------------
def read_record(path, names):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames.

    Returns {name: array} for time and every name asked for. A missing file,
    a missing column, a short or unparsable line is an error."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise RecordError(f"cannot read record {path}: {error}") from None
    while lines and lines[0].startswith("#"):
        lines.pop(0)
    if not lines:
        raise RecordError(f"record {path} is empty")
    header = [word.lower() for word in lines[0].split()]
    columns = {}
    for name in ["time", *names]:
        if name.lower() not in header:
            raise RecordError(f"record {path} has no column {name}")
        columns[name] = header.index(name.lower())
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != len(header):
            raise RecordError(f"record {path}, line {number}: {len(words)} fields, expected {len(header)}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise RecordError(f"record {path}, line {number}: not a number: {line[:60]!r}") from None
    if len(rows) < 2:
        raise RecordError(f"record {path} holds fewer than two points")
    table = np.array(rows)
    if np.any(np.diff(table[:, 0]) < 0):
        raise RecordError(f"record {path}: time runs backwards")
    return {name: table[:, column] for name, column in columns.items()}


def rising_edges(time, wave, level):
    """Times at which wave rises through level, interpolated."""
    above = wave > level
    index = np.nonzero(~above[:-1] & above[1:])[0]
    fraction = (level - wave[index]) / (wave[index + 1] - wave[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def sample(time, wave, at):
    at = np.atleast_1d(at)
    if np.any(at < time[0]) or np.any(at > time[-1]):
        raise RecordError(f"sample time {at.max():.4g} s lies outside the record, which ends at {time[-1]:.4g} s")
    return np.interp(at, time, wave)


def average(time, wave, start, stop):
    """Mean of wave from start to stop, by the trapezoidal rule over the record's own points."""
    if start < time[0] or stop > time[-1] or stop <= start:
        raise RecordError(f"cannot average from {start:.4g} s to {stop:.4g} s over a record of "
                          f"{time[0]:.4g} to {time[-1]:.4g} s")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.concatenate((np.interp([start], time, wave), wave[inside], np.interp([stop], time, wave)))
    return float(np.sum((values[1:] + values[:-1]) / 2 * np.diff(points)) / (stop - start))


# ---------------------------------------------------------------------------
# codes
# ---------------------------------------------------------------------------
def codes_at_eoc(record, vdd, period, bits=None):
    """DOUT codes read in the middle of each EOC pulse, LSB first in bits."""
    bits = bits or [f"dout{index}" for index in range(BITS)]
    edges = rising_edges(record["time"], record["eoc"], vdd / 2)
    strobes = edges + period / 2
    codes = []
    for strobe in strobes:
        if strobe > record["time"][-1]:
            raise RecordError("record ends inside an EOC pulse")
        levels = [sample(record["time"], record[name], strobe)[0] for name in bits]
        if any(abs(level - vdd / 2) < vdd / 4 for level in levels):
            raise RecordError(f"DOUT is between logic levels at {strobe:.4g} s")
        codes.append(sum(1 << index for index, level in enumerate(levels) if level > vdd / 2))
    return edges, codes


def ideal_code(vd):
    """floor((Vd + 0.5 V)/LSB), clipped to the code range."""
    return int(min(255, max(0, math.floor((vd + 0.5) / LSB))))


def ideal_sum(vd):
    """The redundant sum S that a perfect converter gives, round(Vd/(LSB/2)) made odd."""
    return 2 * ideal_code(vd) - 255


def code_errors(inputs, codes, sums=None):
    """Largest |DOUT - ideal| and largest |S - round(Vd/1.953 mV)|.

    S is 2*DOUT - 255 unless the record gives it."""
    if len(inputs) != len(codes) or not codes:
        raise RecordError(f"{len(codes)} codes for {len(inputs)} inputs")
    if sums is None:
        sums = [2 * code - 255 for code in codes]
    code_error = max(abs(code - ideal_code(vd)) for vd, code in zip(inputs, codes))
    sum_error = max(abs(total - round(vd / HALF_LSB)) for vd, total in zip(inputs, sums))
    return code_error, sum_error


def worst(values):
    """The value of largest magnitude, keeping its sign."""
    values = list(values)
    if not values or any(not math.isfinite(value) for value in values):
        raise RecordError(f"cannot pick a worst of {values}")
    return max(values, key=abs)


# ---------------------------------------------------------------------------
# residue gains
# ---------------------------------------------------------------------------
def pair_gains(low, high):
    """Interstage gains of pairs A and B from residues at two DC inputs.

    low and high are (r0, r1, r2): r0 held by pair A in its unity hold, r1 by
    pair B in gain 2, r2 by pair A in gain 2. Decisions must match at both
    inputs, so the reference term cancels in the differences."""
    (r0_low, r1_low, r2_low), (r0_high, r1_high, r2_high) = low, high
    if abs(r0_high - r0_low) < 1e-3 or abs(r1_high - r1_low) < 1e-3:
        raise RecordError("the two inputs give the same residue, so no gain can be taken")
    gain_b = (r1_high - r1_low) / (r0_high - r0_low)
    gain_a = (r2_high - r2_low) / (r1_high - r1_low)
    return gain_a, gain_b
