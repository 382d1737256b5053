# ---------------------------------------------------------------------------
# test_bench.py : split of the whole-macro frames into transients
# ---------------------------------------------------------------------------
import pytest

from hawca.bench import conv_inputs, split


@pytest.mark.parametrize("count", [1, 2, 3, 4, 8, 16, 20])
def test_split_keeps_every_input_in_order(count):
    parts = split(conv_inputs(), count)
    assert [vd for part in parts for vd in part] == conv_inputs()
    assert len(parts) <= count
    assert all(len(part) >= len(later) for part, later in zip(parts, parts[1:]))


def test_split_of_sine_frames_gives_start_frames():
    assert [part[0] for part in split(range(16), 2)] == [0, 8]
    assert [len(part) for part in split(range(16), 3)] == [6, 6, 4]
