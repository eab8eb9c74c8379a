"""The calibration cases (tests/cases/cal_cases.txt) against the search's rule"""
import os

import pytest

CASES = os.path.join(os.path.dirname(__file__), "cases", "cal_cases.txt")
HALF_STEP = 630
# weighted sum of one mV: the triangle's weights add up to 2048 x 2049 for y = 1 (0.8 V)
SUM_PER_MV = 2048 * 2049 / 800.0


def read_cases(path=CASES):
    """[(kind, name, fields)], sweeps expanded to model cases as benches/cal_logic.tcl does."""
    cases = []
    for line in open(path):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        kind, name = words[0], words[1]
        fields = dict(w.split("=", 1) for w in words[2:])
        if kind == "sweep":
            start, stop, by = (float(fields[k]) for k in ("from_mv", "to_mv", "by_mv"))
            count = int((stop - start) / by + 1e-9) + 1
            for k in range(count):
                point = {"offset_mv": f"{start + k * by:.3f}", "step_mv": fields["step_mv"]}
                if "miss" in fields:
                    point["miss"] = fields["miss"]
                cases.append(("model", f"{name}_{k}", point))
        else:
            cases.append((kind, name, fields))
    return cases


def search(sum_at):
    """fr_cal's search on sum_at(code), the weighted sum of a trial: bits 6 to 0 kept while
    the sum is below zero, then the nearer of the last kept and the last dropped trial."""
    code, below, above = 0, -HALF_STEP, (1 << 23) - 1
    for bit in range(6, -1, -1):
        trial = code | 1 << bit
        s = sum_at(trial)
        if s < 0:
            code, below = trial, s
        else:
            above = s
    return code + 1 if above + below < 0 else code


def linear(offset, step):
    return lambda code: round((offset + (code - 64) * step) * SUM_PER_MV)


def nearest(offset, step):
    return min(range(128), key=lambda c: abs(offset + (c - 64) * step))


def residual(offset, step, code):
    return offset + (code - 64) * step


def test_search_rule_on_known_sums():
    print("the search's rule on a linear table")
    assert search(linear(3.191, 0.307)) == 54
    assert search(linear(-0.800, 0.307)) == 67
    assert search(linear(0.0, 0.24)) == 64
    assert search(linear(30.0, 0.24)) == 0
    assert search(linear(-30.0, 0.24)) == 127
    # the step's sign matters: a falling table walks to an end
    assert search(linear(1.0, -0.24)) in (0, 127)


def test_case_file_holds_the_large_step_sweeps():
    steps = {float(f["step_mv"]) for k, n, f in read_cases() if n.startswith("sweep_")}
    assert {0.20, 0.307, 0.35} <= steps
    assert max(steps) >= 0.35 and min(steps) <= 0.20


def test_model_cases_end_on_the_nearest_code_or_are_listed():
    print("every model case of the file under the search's rule")
    checked = 0
    for kind, name, f in read_cases():
        if kind != "model" or "restart_at" in f:
            continue
        offset, step = float(f["offset_mv"]), float(f["step_mv"])
        code = search(linear(offset, step))
        if "expect_code" in f and f.get("miss") != "1":
            assert code == int(f["expect_code"]), name
        if -63 * step <= offset <= 64 * step:
            ok = abs(residual(offset, step, code)) <= \
                abs(residual(offset, step, nearest(offset, step))) + 0.002
        else:
            ok = code == nearest(offset, step)
        # a listed miss still misses; any other case must not
        assert ok != (f.get("miss") == "1"), name
        checked += 1
    assert checked > 500


def test_case_file_missing_fails():
    with pytest.raises(OSError):
        read_cases(CASES + ".missing")
