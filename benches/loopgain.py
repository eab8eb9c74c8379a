#!/usr/bin/env python3
"""Common-mode loop gain of an OTA bench by double injection at cmfb."""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import fanrise_meas as fm  # noqa: E402


def read_ac(path):
    """An AC file of ngspice's wrdata (wr_singlescale, wr_vecnames): the scale column,
    then a real and an imaginary column for each vector under its name twice.
    Returns (frequency, {name: complex array})."""
    try:
        with open(path) as f:
            lines = [ln for ln in f.read().splitlines() if ln.strip()]
    except OSError as e:
        raise fm.MeasError(f"no simulator output: {e}")
    if len(lines) < 3:
        raise fm.MeasError(f"{path}: fewer than two data rows")
    names = lines[0].split()
    if names[0].lower() != "frequency" or len(names) % 2 != 1:
        raise fm.MeasError(f"{path}: not an AC file of complex vectors")
    pairs = names[1:]
    if any(pairs[k] != pairs[k + 1] for k in range(0, len(pairs), 2)):
        raise fm.MeasError(f"{path}: columns are not real and imaginary pairs")
    try:
        data = np.array([[float(x) for x in ln.split()] for ln in lines[1:]])
    except ValueError:
        raise fm.MeasError(f"{path}: unparsed line")
    if data.ndim != 2 or data.shape[1] != len(names) or not np.all(np.isfinite(data)):
        raise fm.MeasError(f"{path}: ragged or non-finite data")
    vectors = {pairs[k].lower(): data[:, k + 1] + 1j * data[:, k + 2]
               for k in range(0, len(pairs), 2)}
    return data[:, 0], vectors


def double_injection(v_out, v_in, i_in, i_inj=1.0):
    """Loop gain T (positive at DC for negative feedback) from the two injections at one
    break: a series source V (v_in = v_out + V) and a current i_inj into the v_out side.
    v_out, v_in: node voltages of the voltage run; i_in: current of the current run that
    flows from the injection node into the v_in side.  1/(1 + T) = 1/(1 + Tv) + 1/(1 + Ti)
    with Tv = -v_out/v_in and Ti = (i_inj - i_in)/i_in."""
    tv = -np.asarray(v_out) / np.asarray(v_in)
    i_in = np.asarray(i_in)
    ti = (i_inj - i_in) / i_in
    return (tv * ti - 1) / (tv + ti + 2)


def margin(freq, t):
    """(low-frequency gain in dB, unity-gain frequency, phase margin in degrees) of a
    loop gain t over rising frequencies; fails when |t| never falls through 1."""
    freq = np.asarray(freq, dtype=float)
    t = np.asarray(t)
    if freq.size < 3 or np.any(np.diff(freq) <= 0):
        raise fm.MeasError("a margin needs three or more rising frequencies")
    mag = np.abs(t)
    if abs(np.angle(t[0], deg=True)) > 45:
        raise fm.MeasError("positive feedback at the lowest frequency")
    if mag[0] <= 1:
        raise fm.MeasError("loop gain below 1 at the lowest frequency")
    down = np.nonzero((mag[:-1] > 1) & (mag[1:] <= 1))[0]
    if down.size == 0:
        raise fm.MeasError("loop gain never falls through 1")
    k = down[0]
    lf = np.log10(freq)
    lm = np.log10(mag)
    x = (0 - lm[k]) / (lm[k + 1] - lm[k])
    ugf = 10 ** (lf[k] + x * (lf[k + 1] - lf[k]))
    phase = np.degrees(np.unwrap(np.angle(t)))
    phase -= 360 * np.round(phase[0] / 360)
    pm = 180 + phase[k] + x * (phase[k + 1] - phase[k])
    return float(20 * np.log10(mag[0])), float(ugf), float(pm)


def cm_figures(freq, v, i):
    """Figures of copies 3 (p1) and 4 (p2): loop gain at the lowest frequency, unity-gain
    frequency and phase margin of each, and the worse margin as cm_pm_deg."""
    figs = []
    worst = None
    for copy, phase in (("3", "p1"), ("4", "p2")):
        for name, vecs in ((f"v(cc{copy})", v), (f"v(cm{copy})", v), (f"i(vinj{copy})", i)):
            if name not in vecs:
                raise fm.MeasError(f"vector {name} missing")
        t = double_injection(v[f"v(cc{copy})"], v[f"v(cm{copy})"], -i[f"i(vinj{copy})"])
        db, ugf, pm = margin(freq, t)
        figs += [(f"cm_loop_{phase}_db", db), (f"cm_ugf_{phase}_hz", ugf),
                 (f"cm_pm_{phase}_deg", pm)]
        worst = pm if worst is None else min(worst, pm)
    figs.append(("cm_pm_deg", worst))
    return figs


def main():
    try:
        work = fm.env("SIGNOFF_DIR")
        freq, v = read_ac(os.path.join(work, "cm_v.txt"))
        freq_i, i = read_ac(os.path.join(work, "cm_i.txt"))
        if freq.size != freq_i.size or not np.allclose(freq, freq_i):
            raise fm.MeasError("the two injection runs have different frequencies")
        figs = cm_figures(freq, v, i)
    except fm.MeasError as e:
        print(f"loopgain: FAILED: {e}", file=sys.stderr)
        return 1
    for name, val in figs:
        print(f"{name} = {val:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
