"""Tests of benches/fanrise_meas.py: known answers, both orders, bad inputs."""
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import fanrise_meas as fm  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


def test_mean_error_known():
    # mean code 0.25 reads 0.2 V: no error; against 0.1 V the error is 12.5 % of span
    y = np.array([1, 0, 0, 0] * 10)
    assert fm.mean_error_pct(y, 0.2) == pytest.approx(0.0, abs=1e-12)
    assert fm.mean_error_pct(y, 0.1) == pytest.approx(12.5)
    # a swapped sign is a large error, not a small one
    assert fm.mean_error_pct(-y, 0.2) == pytest.approx(50.0)


def test_mean_error_rejects_bad_codes():
    with pytest.raises(fm.MeasError):
        fm.mean_error_pct(np.array([]), 0.2)
    with pytest.raises(fm.MeasError):
        fm.mean_error_pct(np.array([2, 0]), 0.2)


def test_codes_from_levels():
    vdd = 1.8
    qh = np.array([1.8, 0.0, 0.0, 1.79])
    ql = np.array([0.0, 0.0, 1.8, 0.01])
    assert list(fm.codes(qh, ql, vdd)) == [1, 0, -1, 1]
    # swapping QH and QL swaps the sign
    assert list(fm.codes(ql, qh, vdd)) == [-1, 0, 1, -1]


def test_codes_reject_mid_level_and_both_high():
    with pytest.raises(fm.MeasError):
        fm.codes(np.array([0.9]), np.array([0.0]), 1.8)
    with pytest.raises(fm.MeasError):
        fm.codes(np.array([1.8]), np.array([1.8]), 1.8)


def test_settle_cycles():
    target, tol = 0.8, 0.02
    s = [0.9, 0.85, 0.81, 0.805, 0.8, 0.799]
    assert fm.settle_cycles(s, target, tol) == 2
    # an excursion late resets the count: it must stay
    s2 = [0.8, 0.8, 0.83, 0.8, 0.8]
    assert fm.settle_cycles(s2, target, tol) == 3
    # never settled: the count is the length
    assert fm.settle_cycles([0.9, 0.9], target, tol) == 2
    assert fm.settle_cycles([0.8], target, tol) == 0
    with pytest.raises(fm.MeasError):
        fm.settle_cycles([], target, tol)


def test_mean_power_known():
    t = np.linspace(0, 1e-3, 1001)
    v = np.full_like(t, 1.8)
    i = np.full_like(t, -10e-6)       # the source delivers 10 uA
    assert fm.mean_power(t, v, i, 0.0, 1e-3) == pytest.approx(18e-6)
    # a half-window with a step: 20 uA in the second half
    i2 = np.where(t >= 0.5e-3, -20e-6, -10e-6)
    assert fm.mean_power(t, v, i2, 0.5e-3, 1e-3) == pytest.approx(36e-6, rel=1e-3)
    with pytest.raises(fm.MeasError):
        fm.mean_power(t, v, i, 0.0, 2e-3)


def test_sample_at_range():
    t = np.array([0.0, 1.0, 2.0])
    v = np.array([0.0, 1.0, 4.0])
    assert list(fm.sample_at(t, v, [0.5, 1.5])) == [0.5, 2.5]
    with pytest.raises(fm.MeasError):
        fm.sample_at(t, v, [3.0])


def test_worst_both_orders():
    assert fm.worst([61.0, 75.0], "min") == 61.0
    assert fm.worst([75.0, 61.0], "min") == 61.0
    assert fm.worst([0.2, 1.3], "max") == 1.3
    assert fm.worst([1.3, 0.2], "max") == 1.3
    with pytest.raises(fm.MeasError):
        fm.worst([], "max")
    with pytest.raises(fm.MeasError):
        fm.worst([1.0, float("nan")], "max")


def test_read_wrdata_good_and_garbled():
    good = os.path.join(CASES, "wrdata_good.txt")
    d = fm.read_wrdata(good)
    assert list(fm.column(d, "v(qh)")) == [0.0, 1.8, 1.8]
    assert fm.column(d, "TIME")[2] == pytest.approx(2e-9)
    with pytest.raises(fm.MeasError):
        fm.column(d, "v(nothere)")
    with pytest.raises(fm.MeasError):
        fm.read_wrdata(os.path.join(CASES, "wrdata_garbled.txt"))
    with pytest.raises(fm.MeasError):
        fm.read_wrdata(os.path.join(CASES, "wrdata_short_row.txt"))
    with pytest.raises(fm.MeasError):
        fm.read_wrdata(os.path.join(CASES, "no_such_file.txt"))


def test_logs():
    ok = "Initial Transient Solution\nNo. of Data Rows : 10\n"
    fm.check_sim_log(ok)
    fm.check_op_log(ok)
    with pytest.raises(fm.MeasError):
        fm.check_op_log(ok + "Note: Starting dynamic gmin stepping\n")
    with pytest.raises(fm.MeasError):
        fm.check_op_log(ok + "Note: Transient op started\n")
    with pytest.raises(fm.MeasError):
        fm.check_sim_log("Error: unknown subckt: fr_foo\n")
    with pytest.raises(fm.MeasError):
        fm.check_sim_log("")
