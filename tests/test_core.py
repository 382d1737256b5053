# ---------------------------------------------------------------------------
# test_core.py : residues read from a core trim record
# ---------------------------------------------------------------------------
import numpy as np
import pytest

from hawca import core, macro
from hawca.measure import RecordError

CYCLE = 100e-9


def staircase(levels):
    """Record whose residue holds levels[k] through cycle k, with a 1 ns ramp at each edge."""
    time, res = [0.0], [levels[0]]
    for index in range(1, len(levels)):
        time += [index * CYCLE, index * CYCLE + 1e-9]
        res += [levels[index - 1], levels[index]]
    time.append(len(levels) * CYCLE)
    res.append(levels[-1])
    return {"time": np.array(time), "res": np.array(res)}


def levels_for(cases):
    """Residue of every cycle: case k holds r0, r1, r2 = 10k+1, 10k+2, 10k+3 mV in its c1 to c3."""
    levels = [0.0] * len(core.CASE_ROLES) * core.settle_cases(fast=1)
    for index in range(cases):
        levels += [-1.0] + [(10 * index + offset) * 1e-3 for offset in (1, 2, 3)]
    return levels


def test_residues_of_each_case():
    record = staircase(levels_for(3))
    for index in range(3):
        expected = tuple((10 * index + offset) * 1e-3 for offset in (1, 2, 3))
        assert core.residues(record, index, fast=1) == pytest.approx(expected)


def test_case_start_follows_roles():
    assert core.case_start(0, fast=1) == 12      # three settling cases of 0.4 us
    assert core.case_start(0, fast=0) == 4       # one settling case of 4 us
    assert core.case_start(2, fast=1) - core.case_start(1, fast=1) == len(core.CASE_ROLES)


def test_settling_cases_run_the_deck_as_a_loop():
    low, high = (0, -0.03), (0, 0.03)
    assert core.with_settling([low, high], fast=1) == [high, low, high, low, high]
    assert core.with_settling([low, high, (1, -0.03), (1, 0.03)], fast=0) == [(1, 0.03), low, high, (1, -0.03), (1, 0.03)]


def test_deck_holds_settling_and_measured_cases():
    text = core.deck(None, 1.2, 1, [(0, -0.03), (0, 0.03)], "header.spice", "cells.spice")
    stop = float(text.split(".tran ")[1].split()[1])
    assert stop == pytest.approx((core.case_start(2, fast=1) + 0.1) * CYCLE)


def test_truncated_record_fails():
    record = staircase(levels_for(2))
    with pytest.raises(RecordError):
        core.residues(record, 2, fast=1)


def test_rerun_shortens_only_the_step_limit():
    deck = "* deck\n.tran 1.0000e-09 3.41e-06 0 5.0000e-09\n.end\n"
    assert ".tran 1.0000e-09 3.41e-06 0 4.5000e-09" in macro._shorter_step(deck)


def test_rerun_needs_a_step_limit():
    with pytest.raises(macro.SimulationError):
        macro._shorter_step("* deck\n.tran 1n 1u\n.end\n")
