# ---------------------------------------------------------------------------
# test_demo.py : the demo's reading of conv's log
# ---------------------------------------------------------------------------
from hawca.bench import conv_inputs
from hawca.demo import conversions, table
from hawca.measure import ideal_code


def log(codes, finished=True):
    lines = ["trim code 0: gain_a 1.99500 gain_b 1.99400", "transient conv1: 8 frames in 300 s"]
    lines += [f"input {vd:+.6f} V: code {code}, ideal {ideal_code(vd)}" for vd, code in zip(conv_inputs(), codes)]
    lines += ["max_code_err = 0", "sum_err = 1"] if finished else []
    return "\n".join(lines) + "\n"


def ideal_codes():
    return [ideal_code(vd) for vd in conv_inputs()]


def test_complete_log_gives_every_row():
    rows, missing = conversions(log(ideal_codes()))
    assert missing == ""
    assert [int(code) for _, code, _ in rows] == ideal_codes()


def test_wrong_codes_are_shown_not_judged():
    codes = [code + 3 for code in ideal_codes()]
    rows, missing = conversions(log(codes))
    assert missing == ""
    assert table(rows).splitlines()[1].split()[-1] == "+3"


def test_missing_code_fails():
    text = log(ideal_codes()).replace(f"code {ideal_codes()[5]}, ideal", "code None, ideal")
    assert conversions(text)[1] == "15 of 16 conversions in the log"


def test_crashed_run_fails():
    text = "trim code 0: gain_a 1.99500 gain_b 1.99400\nhawca.macro.SimulationError: ngspice failed\n"
    assert conversions(text)[1] == "0 of 16 conversions in the log"


def test_unfinished_run_fails():
    assert conversions(log(ideal_codes(), finished=False))[1] == "conv stopped before its last figures"


def test_empty_log_fails():
    assert conversions("")[1] == "0 of 16 conversions in the log"
