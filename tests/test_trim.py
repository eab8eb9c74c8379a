"""Tests of benches/trim.py: the code steps and the drift of each code"""
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import fanrise_meas as fm  # noqa: E402
import trim  # noqa: E402

T = trim.T


def pwl_value(line, t):
    """The value of a PWL source line at time t."""
    words = line[line.index("PWL(") + 4:line.rindex(")")].split()
    ts, vs = np.array(words[0::2], dtype=float), np.array(words[1::2], dtype=float)
    return float(np.interp(t, ts, vs))


def test_schedule_reads_every_code_once_after_its_settling():
    plan = trim.schedule()
    assert sorted(c for c, _, _ in plan) == sorted(trim.CODES)
    assert plan[0][2][0] == trim.FIRST and plan[0][1] is None
    last_read = plan[0][2][-1]
    for code, step, cycles in plan[1:]:
        assert len(cycles) == trim.READS + 1
        # the step follows the last read of the code before and settles a cycle or more
        assert step > trim.t_sample(last_read)
        assert trim.t_sample(cycles[0]) - step >= trim.SETTLE * T - trim.STEP_DELAY - 1e-12
        last_read = cycles[-1]


def test_trim_pins_hold_each_code_while_it_is_read():
    vdd = 1.8
    plan = trim.schedule()
    lines = {ln.split()[0]: ln for ln in trim.trim_pwl(plan, vdd)}
    assert sorted(lines) == [f"VT{k}" for k in range(7)]
    for code, step, cycles in plan:
        for t in [trim.t_sample(n) for n in cycles] + ([step + 3e-9] if step else []):
            read = sum(1 << k for k in range(7) if pwl_value(lines[f"VT{k}"], t) > vdd / 2)
            assert read == code
        if step:
            # before the step the pins still hold the code before
            before = sum(1 << k for k in range(7)
                         if pwl_value(lines[f"VT{k}"], step - 1e-9) > vdd / 2)
            assert before != code


def synthetic(plan, drift_of, t_end=None):
    """v1p and v1n sampled every 50 ns with v1 = vp - vn stepping by drift_of(code) a
    cycle while code holds (code changes at the steps)."""
    t_end = t_end or trim.t_sample(plan[-1][2][-1]) + 0.1 * T
    t = np.arange(0, t_end, 50e-9)
    steps = [(s if s is not None else 0.0, c) for c, s, _ in plan]
    v = np.zeros_like(t)
    level = 0.0
    for k in range(1, t.size):
        code = [c for s, c in steps if s <= t[k]][-1]
        level += drift_of(code) * (t[k] - t[k - 1]) / T
        v[k] = level
    return {"time": t, "v(v1p)": 0.8 + v / 2, "v(v1n)": 0.8 - v / 2}


def test_drifts_known_slopes_with_their_signs():
    plan = trim.schedule()
    known = {c: 1e-4 * (c - 64) + 2e-5 for c in trim.CODES}   # code 0: -6.38 mV, 127: +6.32
    out = trim.drifts(synthetic(plan, known.get), plan)
    for c in trim.CODES:
        assert out[c] == pytest.approx(known[c], rel=1e-6, abs=1e-9)
    assert out[0] < 0 < out[127]


def test_drifts_missing_vector_or_short_run_fails():
    plan = trim.schedule()
    data = synthetic(plan, lambda c: 1e-4)
    with pytest.raises(fm.MeasError):
        trim.drifts({"time": data["time"], "v(v1p)": data["v(v1p)"]}, plan)
    short = {k: v[: v.size // 2] for k, v in data.items()}
    with pytest.raises(fm.MeasError):
        trim.drifts(short, plan)


def test_drifts_code_read_twice_fails():
    plan = trim.schedule()
    twice = plan + [(plan[1][0], None, plan[-1][2])]
    with pytest.raises(fm.MeasError):
        trim.drifts(synthetic(plan, lambda c: 1e-4), twice)


def test_drifts_unsettled_step_fails():
    # a tail of 20 uV a cycle at v1 after each step, decaying over a cycle
    plan = trim.schedule()
    data = synthetic(plan, lambda c: 1e-4 * (c - 64))
    t = data["time"]
    for _, step, _ in plan[1:]:
        tail = np.where(t > step, 20e-6 * np.exp(-(t - step) / T), 0.0)
        data["v(v1p)"] = data["v(v1p)"] + tail / 2
        data["v(v1n)"] = data["v(v1n)"] - tail / 2
    with pytest.raises(fm.MeasError):
        trim.drifts(data, plan)
