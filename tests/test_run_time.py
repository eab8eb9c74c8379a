"""Tests of the run-time measurements: event edges, breakpoint windows, rusage, MOSFETs."""
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import conversion as cv  # noqa: E402
import fanrise_deck as fd  # noqa: E402
import fanrise_meas as fm  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")
T = fd.T


def pulse_train(delays, vdd=1.8, falls=None):
    """A 0/vdd waveform that rises delays[n] after falls[n] and falls 1 us later."""
    falls = falls or [(n + 0.5) * T for n in range(len(delays))]
    t, v = [0.0], [0.0]
    for tf, d in zip(falls, delays):
        t += [tf + d - 1e-9, tf + d + 1e-9, tf + d + 1e-6, tf + d + 1e-6 + 2e-9]
        v += [0.0, vdd, vdd, 0.0]
    t.append(falls[-1] + T)
    v.append(0.0)
    return np.array(t), np.array(v), falls


def test_edge_delays_known():
    t, v, falls = pulse_train([200e-9, 210e-9, 190e-9])
    d = fm.edge_delays(t, v, 1.8, falls)
    assert d == pytest.approx([200e-9, 210e-9, 190e-9], abs=1e-12)


def test_edge_delays_falling_known():
    # pulse_train falls 1 us + 1 ns after each rise
    t, v, falls = pulse_train([200e-9, 210e-9, 190e-9])
    d = fm.edge_delays(t, v, 1.8, falls, falling=True)
    assert d == pytest.approx([1.201e-6, 1.211e-6, 1.191e-6], abs=1e-12)


def test_edge_delays_fail_without_an_edge():
    t, v, falls = pulse_train([200e-9, 210e-9])
    with pytest.raises(fm.MeasError):
        fm.edge_delays(t, v, 1.8, falls + [falls[-1] + T / 2])
    with pytest.raises(fm.MeasError):
        fm.edge_delays(t, np.zeros_like(v), 1.8, falls)


def test_edges_outside_counts_both_sides():
    w = (100e-9, 200e-9)
    assert fm.edges_outside([150e-9, 120e-9], w) == 0
    assert fm.edges_outside([90e-9, 150e-9, 210e-9], w) == 2
    assert fm.edges_outside([210e-9, 150e-9, 90e-9], w) == 2
    assert fm.edges_outside([105e-9], w, margin=10e-9) == 1
    with pytest.raises(fm.MeasError):
        fm.edges_outside([], w)


def test_event_windows_and_merging():
    w = fd.event_windows(205e-9, 287e-9, 333e-9)
    assert w[0] == pytest.approx((160e-9, 230e-9))
    assert w[1] == pytest.approx((262e-9, 358e-9))
    # a DAC window that reaches back over the strobe's merges with it
    assert len(fd.event_windows(205e-9, 240e-9, 300e-9)) == 1
    with pytest.raises(ValueError):
        fd.event_windows(287e-9, 205e-9, 333e-9)


def breakpoint_times(lines):
    pwl = lines[1]
    values = [float(x) for x in pwl[pwl.index("(") + 1:pwl.index(")")].split()]
    assert all(v == 0 for v in values[1::2])
    return np.array(values[0::2])


def test_breakpoints_only_in_windows_and_after_edges():
    times = breakpoint_times(fd.breakpoint_source([(160e-9, 230e-9)], 6e-9, 4e-9))
    assert times[0] == 0 and times[-1] == pytest.approx(T)
    after_fall = times[(times > T / 2 + 50e-9) & (times < T)] - T / 2
    assert after_fall.min() == pytest.approx(160e-9)
    assert 230e-9 <= after_fall.max() < 236e-9
    assert np.diff(after_fall).max() == pytest.approx(6e-9)
    at_rise = times[times < 40e-9]
    assert at_rise.max() == pytest.approx(32e-9) and np.diff(at_rise).max() == pytest.approx(4e-9)
    with pytest.raises(ValueError):
        fd.breakpoint_source([(160e-9, 230e-9)], 0.0, 4e-9)
    with pytest.raises(ValueError):
        fd.breakpoint_source([(3.8e-6, 4.0e-6)], 3e-9, 2e-9)


def test_first_release_comb_kept_for_the_short_run():
    times = breakpoint_times(fd.strobe_breakpoints())
    after_fall = times[(times > T / 2 + 50e-9) & (times < T)] - T / 2
    assert after_fall.min() == pytest.approx(110e-9) and after_fall.max() == pytest.approx(440e-9)


def test_event_times_and_window_check():
    short = {"pc": np.array([205.0e-9, 205.2e-9]), "pdac1": np.array([287e-9, 287e-9]),
             "pdac2": np.array([333e-9, 333.1e-9])}
    times = cv.event_times(short)
    assert times == pytest.approx((205.1e-9, 287e-9, 333.05e-9))
    long_run = {"pc": np.array([205e-9, 206e-9]), "pdac1": np.array([287e-9, 300e-9]),
                "pdac2": np.array([333e-9, 333e-9]), "pc_fall": np.array([287.3e-9, 288e-9])}
    outside, drift = cv.window_check(long_run, times)
    assert outside == 0 and drift == pytest.approx(13e-9)
    long_run["pc"] = np.array([205e-9, 150e-9])
    long_run["pdac2"] = np.array([400e-9, 333e-9])
    assert cv.window_check(long_run, times)[0] == 2
    # pc falling before the DAC window (at CLK rise it would be outside the half period)
    long_run["pc_fall"] = np.array([240e-9, 288e-9])
    assert cv.window_check(long_run, times)[0] == 3
    with pytest.raises(KeyError):
        cv.window_check({k: v for k, v in long_run.items() if k != "pc_fall"}, times)
    with pytest.raises(fm.MeasError):
        cv.event_times(dict(short, pc=np.array([205e-9, 207e-9])))


def test_rusage_known():
    u = fm.rusage(open(os.path.join(CASES, "rusage_good.txt")).read())
    assert u["iterations"] == 6620 and u["points"] == 1800
    assert u["accepted"] == 1650 and u["rejected"] == 150
    assert u["tran_s"] == pytest.approx(11.9) and u["load_s"] == pytest.approx(8.9)


@pytest.mark.parametrize("name", ["rusage_missing.txt", "rusage_garbled.txt"])
def test_rusage_rejects_bad_logs(name):
    with pytest.raises(fm.MeasError):
        fm.rusage(open(os.path.join(CASES, name)).read())


def test_rusage_rejects_a_repeat_and_an_empty_log():
    text = open(os.path.join(CASES, "rusage_good.txt")).read()
    with pytest.raises(fm.MeasError):
        fm.rusage(text + text)
    with pytest.raises(fm.MeasError):
        fm.rusage("")


def test_mosfet_count_flattens():
    text = open(os.path.join(CASES, "mosfets_nested.spice")).read()
    assert fm.mosfet_count(text, "inv") == 2
    assert fm.mosfet_count(text, "buf") == 4
    assert fm.mosfet_count(text, "top") == 7
    with pytest.raises(fm.MeasError):
        fm.mosfet_count(text, "missing")


def test_mosfet_count_of_the_product():
    text = "".join(open(os.path.join(ROOT, "spice", f)).read()
                   for f in sorted(os.listdir(os.path.join(ROOT, "spice"))))
    assert fm.mosfet_count(text, "fr_ota1") > 0
    assert fm.mosfet_count(text, "fanrise") == sum(
        fm.mosfet_count(text, c) for c in ("fr_bias", "fr_clkgen", "fr_int1", "fr_ota1",
                                           "fr_trim", "fr_dac", "fr_int2", "fr_ota2")) + 2 * (
        fm.mosfet_count(text, "fr_sum") + fm.mosfet_count(text, "fr_cmp"))
