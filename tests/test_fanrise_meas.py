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
    y, both = fm.codes(qh, ql, vdd)
    assert list(y) == [1, 0, -1, 1] and both == 0
    # swapping QH and QL swaps the sign
    y, both = fm.codes(ql, qh, vdd)
    assert list(y) == [-1, 0, 1, -1]


def test_codes_mid_level_fails_both_high_counted():
    with pytest.raises(fm.MeasError):
        fm.codes(np.array([0.9]), np.array([0.0]), 1.8)
    y, both = fm.codes(np.array([1.8, 1.8, 0.0]), np.array([1.8, 0.0, 0.0]), 1.8)
    assert list(y) == [0, 1, 0] and both == 1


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


def test_env_missing_or_empty_fails(monkeypatch):
    monkeypatch.setenv("FANRISE_TEST_VAR", "1.8")
    assert fm.env("FANRISE_TEST_VAR") == "1.8"
    monkeypatch.setenv("FANRISE_TEST_VAR", "")
    with pytest.raises(fm.MeasError):
        fm.env("FANRISE_TEST_VAR")
    monkeypatch.delenv("FANRISE_TEST_VAR")
    with pytest.raises(fm.MeasError):
        fm.env("FANRISE_TEST_VAR")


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
    with pytest.raises(fm.MeasError):
        fm.check_sim_log("Error: unknown subckt: fr_foo\n")
    with pytest.raises(fm.MeasError):
        fm.check_sim_log("")


def test_op_direct():
    ok = "Initial Transient Solution\n"
    assert fm.op_direct(ok) == 1
    assert fm.op_direct(ok + "Note: Starting dynamic gmin stepping\n") == 0
    assert fm.op_direct(ok + "Note: Starting source stepping\n") == 0
    with pytest.raises(fm.MeasError):
        fm.op_direct(ok + "Note: Transient op started\n")
    with pytest.raises(fm.MeasError):
        fm.op_direct("")


def test_slope_known_and_bad():
    assert fm.slope([1.0, 3.0, 5.0, 7.0]) == pytest.approx(2.0)
    assert fm.slope([0.5, 0.0, -0.5]) == pytest.approx(-0.5)
    with pytest.raises(fm.MeasError):
        fm.slope([1.0, 2.0])
    with pytest.raises(fm.MeasError):
        fm.slope([1.0, float("nan"), 2.0])


def ideal_trim(step):
    seg = {16 * s: (16 * s - 64) * step for s in range(8)}
    lsb = {b: (2 ** b) * step for b in range(4)}
    return seg, lsb


def test_trim_tables_ideal():
    seg, lsb = ideal_trim(0.25)
    o = fm.trim_offsets(seg, lsb)
    assert o[64] == pytest.approx(0.0)
    assert o[127] == pytest.approx(63 * 0.25)
    assert o[0] == pytest.approx(-64 * 0.25)
    span, step = fm.trim_span_step(o)
    assert span == pytest.approx(63 * 0.25)      # the smaller side
    assert step == pytest.approx(0.25)


def test_trim_step_finds_a_carry_and_sign():
    seg, lsb = ideal_trim(0.25)
    seg[80] += 0.2                                # a long step at 79 -> 80
    span, step = fm.trim_span_step(fm.trim_offsets(seg, lsb))
    assert step == pytest.approx(0.45)
    # a negative-going trim gives the same figures
    nseg = {k: -v for k, v in seg.items()}
    nlsb = {k: -v for k, v in lsb.items()}
    span2, step2 = fm.trim_span_step(fm.trim_offsets(nseg, nlsb))
    assert (span2, step2) == pytest.approx((span, step))


def test_trim_span_picks_smaller_side_both_orders():
    o = np.linspace(-20.0, 10.0, 128)   # mid-code 64 at about -4.9: reach 15 down, 14.9 up
    span, _ = fm.trim_span_step(o)
    assert span == pytest.approx(10.0 - o[64])
    span_r, _ = fm.trim_span_step(o[::-1].copy())
    assert span_r == pytest.approx(min(abs(o[-1] - o[63]), abs(o[0] - o[63])))


def test_trim_tables_reject_missing():
    seg, lsb = ideal_trim(0.25)
    del seg[48]
    with pytest.raises(fm.MeasError):
        fm.trim_offsets(seg, lsb)
    with pytest.raises(fm.MeasError):
        fm.trim_span_step(np.zeros(100))


def test_trim_sense_known_with_its_sign():
    print("signed trim sense")
    seg, lsb = ideal_trim(0.25)
    o = fm.trim_offsets(seg, lsb)
    assert fm.trim_sense(o) == pytest.approx(127 * 0.25)
    # steering swapped: the table falls with the code and the sense turns negative
    assert fm.trim_sense(-o) == pytest.approx(-127 * 0.25)
    assert fm.trim_sense(o[::-1].copy()) == pytest.approx(-127 * 0.25)
    # the benches pass their measured codes as a mapping
    assert fm.trim_sense({0: -16.0, 64: 0.1, 127: 15.5}) == pytest.approx(31.5)
    assert fm.trim_sense({0: 15.5, 127: -16.0}) == pytest.approx(-31.5)


def test_trim_sense_missing_or_garbled_fails():
    for bad in ({64: 0.0, 127: 1.0}, {0: 1.0}, {0: float("nan"), 127: 1.0},
                {0: "x", 127: 1.0}, np.zeros(100), [], None):
        with pytest.raises(fm.MeasError):
            fm.trim_sense(bad)


def strobe_record(vins, qs, vdd=1.8, resolve=True):
    """Three-point-per-strobe record: strobe edges at 100, 200, ... ns."""
    t, pc, vin, q, qb = [0.0], [0.0], [vins[0]], [0.0], [vdd]
    for n, (vi, qq) in enumerate(zip(vins, qs)):
        te = (n + 1) * 100e-9
        level = qq * vdd if resolve else vdd / 2
        t += [te - 1e-9, te + 1e-9, te + 5e-9, te + 60e-9]
        pc += [0.0, vdd, vdd, 0.0]
        vin += [vi, vi, vi, vi]
        q += [q[-1], q[-1], level, level]
        qb += [qb[-1], qb[-1], vdd - level, vdd - level]
    return [np.array(a) for a in (t, pc, vin, q, qb)]


def test_decision_errors_known_sequence():
    t, pc, vin, q, qb = strobe_record([5e-3, -5e-3, 0.5e-3, 20e-3], [1, 0, 0, 1])
    n, bad = fm.decision_errors(t, pc, vin, q, qb, 1.8, 2e-3, 20e-9)
    assert n == 0 and bad == []
    # one wrong decision: q = 0 with +20 mV at the input
    t, pc, vin, q, qb = strobe_record([5e-3, -5e-3, 0.5e-3, 20e-3], [1, 0, 0, 0])
    n, bad = fm.decision_errors(t, pc, vin, q, qb, 1.8, 2e-3, 20e-9)
    assert n == 1 and bad[0][0] == pytest.approx(400e-9) and bad[0][1] == pytest.approx(20e-3)
    # a swapped input sign makes every decision outside the band wrong
    t, pc, vin, q, qb = strobe_record([-5e-3, 5e-3, -0.5e-3, -20e-3], [1, 0, 0, 1])
    assert fm.decision_errors(t, pc, vin, q, qb, 1.8, 2e-3, 20e-9)[0] == 3


def test_decision_errors_lost_between_strobes():
    t, pc, vin, q, qb = strobe_record([5e-3, -5e-3, 20e-3], [1, 0, 1])
    assert fm.decision_errors(t, pc, vin, q, qb, 1.8, 2e-3, 20e-9)[0] == 0
    # the first decision flips to 0 at 150 ns, before the second strobe at 200 ns
    k = int(np.searchsorted(t, 150e-9))
    t = np.insert(t, k, [150e-9, 151e-9])
    pc, vin = np.insert(pc, k, [0.0, 0.0]), np.insert(vin, k, [5e-3, 5e-3])
    q, qb = np.insert(q, k, [1.8, 0.0]), np.insert(qb, k, [0.0, 1.8])
    q[k + 2:k + 3], qb[k + 2:k + 3] = 0.0, 1.8
    n, bad = fm.decision_errors(t, pc, vin, q, qb, 1.8, 2e-3, 20e-9)
    assert n == 1 and bad[0][0] == pytest.approx(100e-9)


def test_decision_errors_move_as_next_strobe_rises():
    # q follows the next decision 1 ns before the strobe reaches vdd/2: not a loss
    t, pc, vin, q, qb = strobe_record([5e-3, -5e-3], [1, 0])
    k = int(np.searchsorted(t, 199e-9))
    q[k], qb[k] = 0.0, 1.8
    assert fm.decision_errors(t, pc, vin, q, qb, 1.8, 2e-3, 20e-9)[0] == 0
    # the same move 30 ns before that strobe is a loss of the first decision
    t, pc, vin, q, qb = strobe_record([5e-3, -5e-3], [1, 0])
    t = np.insert(t, k, 170e-9)
    pc, vin = np.insert(pc, k, 0.0), np.insert(vin, k, 5e-3)
    q, qb = np.insert(q, k, 0.0), np.insert(qb, k, 1.8)
    n, bad = fm.decision_errors(t, pc, vin, q, qb, 1.8, 2e-3, 20e-9)
    assert n == 1 and bad[0][0] == pytest.approx(100e-9)


def test_decision_errors_unresolved_and_bad_input():
    t, pc, vin, q, qb = strobe_record([5e-3, -5e-3], [1, 0], resolve=False)
    assert fm.decision_errors(t, pc, vin, q, qb, 1.8, 2e-3, 20e-9)[0] == 2
    # no strobe edge at all
    with pytest.raises(fm.MeasError):
        fm.decision_errors(t, np.zeros_like(t), vin, q, qb, 1.8, 2e-3, 20e-9)
    # a missing column in the simulator output
    data = fm.read_wrdata(os.path.join(CASES, "wrdata_good.txt"))
    with pytest.raises(fm.MeasError):
        fm.column(data, "v(xfr.pc)")


def test_mid_level_time():
    vdd = 1.8
    # a 1 ns edge (not counted) and a 30 ns stay at 0.9 V (counted, about 30 ns)
    t = np.array([0, 10, 11, 50, 51, 81, 82, 100]) * 1e-9
    v = np.array([0, 0, vdd, vdd, 0.9, 0.9, 0.0, 0.0])
    assert fm.mid_level_time(t, v, vdd, 2e-9) == pytest.approx(31e-9, rel=0.05)
    assert fm.mid_level_time(t, np.zeros_like(t), vdd, 2e-9) == 0.0
    with pytest.raises(fm.MeasError):
        fm.mid_level_time(t[:1], v[:1], vdd, 2e-9)


def test_recovery_cycles_known():
    # normal peaks 0.3 and 0.5 over cycles 0..9; an overload from 10 to 19; back at 20;
    # out of the band until cycle 26 (index 6 after the return), inside from 27 on
    v1 = np.array([0.3, -0.2] * 5 + [1.6] * 10 + [1.2, -0.9, 0.5, 0.6, -0.5, 0.2, 0.38]
                  + [0.1, -0.3] * 10)
    v2 = np.array([0.5, -0.4] * 5 + [2.0] * 10 + [0.0] * 7 + [0.2, -0.6] * 10)
    cycles, p1, p2 = fm.recovery_cycles(v1, v2, [(0, 10)], 20)
    assert (p1, p2) == (pytest.approx(0.3), pytest.approx(0.5))
    assert cycles == 7
    # the band is margin times the peak: 0.38 is outside at 1.25 and inside at 1.3
    assert fm.recovery_cycles(v1, v2, [(0, 10)], 20, margin=1.3)[0] == 5
    # v2 alone late out of band counts (the second integrator is checked too)
    v2_late = v2.copy()
    v2_late[30] = 0.9
    assert fm.recovery_cycles(v1, v2_late, [(0, 10)], 20)[0] == 11
    # an already normal record recovers at once; a record that ends outside never does
    assert fm.recovery_cycles(v1[:10].tolist() * 3, v2[:10].tolist() * 3, [(0, 10)], 20)[0] == 0
    v1_end = v1.copy()
    v1_end[-1] = 2.0
    # a stretch at the record's end widens the band to 0.5 for v1: 0.6 is the last outside
    tail = [(0, 10), (len(v1) - 4, len(v1))]
    v1_tail = v1.copy()
    v1_tail[-2] = 0.4
    assert fm.recovery_cycles(v1_tail, v2, tail, 20)[:2] == (4, pytest.approx(0.4))
    assert fm.recovery_cycles(v1_end, v2, [(0, 10)], 20)[0] == v1.size - 20


def test_recovery_cycles_rejects_bad_input():
    v = np.linspace(-0.2, 0.2, 40)
    with pytest.raises(fm.MeasError):
        fm.recovery_cycles(v, v[:-1], [(0, 10)], 20)
    with pytest.raises(fm.MeasError):
        fm.recovery_cycles(v, v, [(30, 45)], 20)     # stretch past the record's end
    with pytest.raises(fm.MeasError):
        fm.recovery_cycles(v, v, [], 20)             # no stretch
    with pytest.raises(fm.MeasError):
        fm.recovery_cycles(v, v, [(0, 10)], 40)      # the return outside the record
    with pytest.raises(fm.MeasError):
        fm.recovery_cycles(np.zeros(40), v, [(0, 10)], 20)
    bad = v.copy()
    bad[25] = np.nan
    with pytest.raises(fm.MeasError):
        fm.recovery_cycles(bad, v, [(0, 10)], 20)
