"""Tests of benches/loopgain.py: a loop with a known gain, margins, worst of two, bad files."""
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import fanrise_meas as fm  # noqa: E402
import loopgain as lg  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
F = np.logspace(2, 10, 801)


def injections(gm, za, zb):
    """Both runs of a transconductance loop: v(b) drives gm, which pulls current out of
    node a; za and zb load the two sides of the break.  Returns (v_a, v_b, i_b)."""
    vb = 1 / (1 + za * (gm + 1 / zb))
    va = vb - 1
    v = 1 / (1 / za + gm + 1 / zb)
    return va, vb, v / zb


def rc(r, c):
    return r / (1 + 2j * np.pi * F * r * c)


def test_double_injection_known_loop():
    za, zb = rc(10e3, 1e-12), rc(100e3, 2e-12)
    va, vb, ib = injections(1e-3, za, zb)
    t = lg.double_injection(va, vb, ib)
    exact = 1e-3 * za * zb / (za + zb)
    assert np.allclose(t, exact, rtol=1e-9)
    # the voltage run alone reads high: it ignores the loading of side a by side b
    assert abs(-va[0] / vb[0]) > 1.05 * abs(exact[0])


def test_margin_two_pole_loop():
    s = 2j * np.pi * F
    a0, w1, w2 = 1000.0, 2 * np.pi * 1e3, 2 * np.pi * 10e6
    t = a0 / ((1 + s / w1) * (1 + s / w2))
    db, ugf, pm = lg.margin(F, t)
    fu = F[np.argmin(np.abs(np.abs(t) - 1))]
    assert db == pytest.approx(20 * np.log10(abs(t[0])), abs=1e-6) and 59.9 < db < 60
    assert ugf == pytest.approx(fu, rel=0.02)
    expect = 180 - np.degrees(np.arctan(ugf / 1e3) + np.arctan(ugf / 10e6))
    assert pm == pytest.approx(expect, abs=0.2)
    # a swapped sign is positive feedback, not a margin
    with pytest.raises(fm.MeasError):
        lg.margin(F, -t)
    # a loop below 1 has no unity-gain frequency
    with pytest.raises(fm.MeasError):
        lg.margin(F, t / 2000)


def test_cm_figures_worst_in_both_orders():
    s = 2j * np.pi * F
    low = 1000 / ((1 + s / (2 * np.pi * 1e3)) * (1 + s / (2 * np.pi * 0.5e6)))
    high = 1000 / ((1 + s / (2 * np.pi * 1e3)) * (1 + s / (2 * np.pi * 50e6)))

    def vectors(t3, t4):
        # a loop whose side b is open (zb infinite) has Tv = T and side a takes all current
        v = {"v(cc3)": -t3 / (1 + t3), "v(cm3)": 1 / (1 + t3),
             "v(cc4)": -t4 / (1 + t4), "v(cm4)": 1 / (1 + t4)}
        i = {"i(vinj3)": -np.full(F.size, 1e-12 + 0j), "i(vinj4)": -np.full(F.size, 1e-12 + 0j)}
        return v, i

    for t3, t4 in ((low, high), (high, low)):
        figs = dict(lg.cm_figures(F, *vectors(t3, t4)))
        assert figs["cm_pm_deg"] == pytest.approx(min(figs["cm_pm_p1_deg"], figs["cm_pm_p2_deg"]))
        assert figs["cm_pm_deg"] < 50 < max(figs["cm_pm_p1_deg"], figs["cm_pm_p2_deg"])
    v, i = vectors(low, high)
    del i["i(vinj4)"]
    with pytest.raises(fm.MeasError):
        lg.cm_figures(F, v, i)


def test_read_ac_files():
    f, v = lg.read_ac(os.path.join(CASES, "ac_good.txt"))
    assert f.tolist() == [1e3, 1e4]
    assert v["v(a)"][1] == pytest.approx(3.0 - 4.0j)
    for name in ("ac_garbled.txt", "ac_unpaired.txt", "no_such_file.txt"):
        with pytest.raises(fm.MeasError):
            lg.read_ac(os.path.join(CASES, name))
