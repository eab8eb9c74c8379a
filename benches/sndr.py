#!/usr/bin/env python3
"""sndr: peak SNDR of the real-number model with parameters from block simulations"""
import math
import os
import sys
import time

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "model"))
import fanrise_meas as fm  # noqa: E402
import fanrise_model as model  # noqa: E402

FS = 128e3
OSR = 128
BAND = (0.5, 500.0)
RECORD = 2 ** 18                 # 0.49 Hz bins
SETTLE = 4096                    # cycles dropped after the reset
TONE_BIN = 103                   # 50.29 Hz, coherent with the record
FULL_SCALE_V = 0.4               # differential amplitude at 0 dBFS
AMPLITUDES_DBFS = (-1, -2, -3, -4, -6, -10, -20)
DR8_DBFS = (-1, 1)
OVERLOAD_U = 1.5
SEED = 1

# The nominal loop's peak (peak_sndr_ideal_db) is printed beside the textbook SQNR at the
# same amplitude (sqnr_textbook_db); How the benches measure (sndr.py) gives both from a
# named run. The formula takes the quantization error as white and uniform within +-1/2
# step, while near full scale the 3-level quantizer overloads and its error grows with
# the input.


# ---------------------------------------------------------------- spectrum
def hann(n):
    """Periodic Hann window: a coherent tone falls on three bins, DC on two."""
    return 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(n) / n)


def band_bins(n, fs, band):
    """First and last bin of the band; bins 0 and 1 hold the offset under Hann."""
    df = fs / n
    lo = max(int(math.ceil(band[0] / df - 1e-9)), 2)
    hi = int(math.floor(band[1] / df + 1e-9))
    if hi >= n // 2 or hi < lo + 4:
        raise fm.MeasError(f"band {band} Hz does not fit {n} samples at {fs} Hz")
    return lo, hi


def sndr(record, tone_bin, fs=FS, band=BAND):
    """(SNDR in dB, tone amplitude) of a coherent tone at tone_bin.

    Hann window; the tone is its bin and the two beside it; noise and distortion are
    every other bin of the band, with the tone's three bins filled at their mean."""
    x = np.asarray(record, dtype=float)
    if x.ndim != 1 or x.size < 64:
        raise fm.MeasError("a record is a sequence of at least 64 samples")
    if not np.all(np.isfinite(x)):
        raise fm.MeasError("a record holds non-finite samples")
    n = x.size
    w = hann(n)
    power = np.abs(np.fft.rfft(x * w)) ** 2
    lo, hi = band_bins(n, fs, band)
    if not lo + 1 <= tone_bin <= hi - 1:
        raise fm.MeasError(f"tone bin {tone_bin} outside the band bins {lo}..{hi}")
    tone = power[tone_bin - 1:tone_bin + 2].sum()
    rest = np.concatenate((power[lo:tone_bin - 1], power[tone_bin + 2:hi + 1]))
    noise = rest.sum() * (hi - lo + 1) / rest.size
    if not noise > 0:
        raise fm.MeasError("no noise in the band")
    amplitude = 2 * math.sqrt(tone / (n * np.sum(w * w)))
    return 10 * math.log10(tone / noise), amplitude


def sqnr_textbook_db(amplitude, osr=OSR, order=2, levels=3):
    """Ideal SQNR of an order-L loop with NTF (1 - z^-1)^L: a sine of amplitude A (DAC
    units, the quantizer's outer levels at +-1) against white quantization noise of
    step 2/(levels - 1): (A^2/2) / (step^2/12 x pi^2L / ((2L + 1) OSR^(2L + 1)))."""
    if not (amplitude > 0 and osr > 1 and order >= 1 and levels >= 2):
        raise fm.MeasError("textbook SQNR: bad inputs")
    step = 2 / (levels - 1)
    noise = step ** 2 / 12 * math.pi ** (2 * order) / ((2 * order + 1) * osr ** (2 * order + 1))
    return 10 * math.log10(amplitude ** 2 / 2 / noise)


def peak(results):
    """(amplitude, SNDR) of the best of [(amplitude, SNDR), ...]."""
    if not results:
        raise fm.MeasError("no SNDR results")
    for amp, value in results:
        if not (math.isfinite(amp) and math.isfinite(value)):
            raise fm.MeasError("a non-finite SNDR result")
    return max(results, key=lambda r: r[1])


def swings(record, clip1, clip2, overload=OVERLOAD_U):
    """DR8 figures of a record: peaks of |v1|, |v2|, |u| and the count of cycles that
    overload (|u| above overload, or an integrator at its range)."""
    v1 = np.abs(record["v1"])
    v2 = np.abs(record["v2"])
    u = np.abs(record["u"])
    hits = (u > overload) | (record["clip"] != 0) | (v1 >= clip1) | (v2 >= clip2)
    return float(v1.max()), float(v2.max()), float(u.max()), int(hits.sum())


# ---------------------------------------------------------------- the bench
def tone(dbfs, cycles):
    n = np.arange(cycles)
    return FULL_SCALE_V * 10 ** (dbfs / 20) * np.sin(2 * np.pi * TONE_BIN * n / RECORD)


def sweep(params, work, name):
    """[(dBFS, SNDR)] over AMPLITUDES_DBFS, each run from the reset."""
    out = []
    for dbfs in AMPLITUDES_DBFS:
        rec = model.run_record(params, work, tone(dbfs, SETTLE + RECORD), seed=SEED,
                               name=f"{name}_{dbfs}")
        value, _ = sndr(rec["y"][SETTLE:] * fm.SPAN_V, TONE_BIN)
        print(f"sndr: {name} at {dbfs} dBFS: {value:.2f} dB", file=sys.stderr)
        out.append((dbfs, value))
    return out


def params_from_env():
    p = {k: fm.env("SIGNOFF_" + k.upper()) for k in ("corner", "header", "netlist", "dir")}
    for k in ("vdd", "vcm", "vrefp", "vrefn", "ibias"):
        try:
            p[k] = float(fm.env("SIGNOFF_" + k.upper()))
        except ValueError:
            raise fm.MeasError(f"SIGNOFF_{k.upper()} is not a number")
    temp = os.environ.get("SIGNOFF_TEMP")
    if temp:
        p["temp"] = float(temp)
    return p


def main():
    start = time.time()
    try:
        p = params_from_env()
        print("sndr: block simulations", file=sys.stderr)
        params = model.block_parameters(p)
        blocks_s = time.time() - start
        work = os.path.join(p["dir"], "model")
        print("sndr: building the model", file=sys.stderr)
        model.build(work)
        ideal = model.ideal_parameters(params)

        figs = []
        real_runs = sweep(params, work, "model")
        ideal_runs = sweep(ideal, work, "ideal")
        amp, best = peak(real_runs)
        amp_ideal, best_ideal = peak(ideal_runs)
        figs += [("peak_sndr_db", best), ("peak_amplitude_dbfs", amp),
                 ("peak_sndr_ideal_db", best_ideal), ("peak_amplitude_ideal_dbfs", amp_ideal),
                 ("sqnr_textbook_db", sqnr_textbook_db(
                     FULL_SCALE_V * 10 ** (amp_ideal / 20) / fm.SPAN_V))]
        for dbfs, value in real_runs:
            figs.append((f"sndr_{'m' if dbfs < 0 else 'p'}{abs(dbfs)}dbfs_db", value))

        # measure swings at -1 and +1 dBFS
        range1 = params["int1_clip"] * fm.SPAN_V * 1e3
        range2 = params["int2_clip"] * fm.SPAN_V * 1e3
        for dbfs in DR8_DBFS:
            rec = model.run_record(params, work, tone(dbfs, SETTLE + RECORD), seed=SEED,
                                   name=f"dr8_{dbfs}")
            v1, v2, u, count = swings(rec, params["int1_clip"], params["int2_clip"])
            tag = f"{'m' if dbfs < 0 else 'p'}{abs(dbfs)}dbfs"
            figs += [(f"v1_peak_{tag}_mv", v1 * fm.SPAN_V * 1e3),
                     (f"v2_peak_{tag}_mv", v2 * fm.SPAN_V * 1e3),
                     (f"u_peak_{tag}", u), (f"overloads_{tag}", count)]
        figs += [("ota1_range_mv", range1), ("ota2_range_mv", range2)]

        # print the block figures
        blocks = params["blocks"]
        for key in ("ota1_gain_db", "ota2_gain_db", "cs_pf", "cdac_pf", "cint1_pf", "c2s_pf",
                    "cint2_pf", "sampling_asym_ppm", "vn_inband_uv", "offset_mid_mv"):
            figs.append((key, blocks[key]))
        for key in ("int1_leak", "int1_gain_x", "int1_gain_y", "int2_leak", "int2_gain",
                    "sum_h_th", "sum_l_th", "sample_gain_error", "sample_quad", "noise_sigma"):
            figs.append((key, params[key]))
        # R4.11: each threshold's summation part and its comparator's own offset
        for key in ("sum_h_th_sum", "sum_l_th_sum", "cmp_h_vos_mv", "cmp_l_vos_mv"):
            figs.append((key, blocks[key]))
        figs += [("blocks_s", blocks_s), ("seconds", time.time() - start)]
    except (fm.MeasError, OSError) as e:
        print(f"sndr: FAILED: {e}", file=sys.stderr)
        return 1
    for name, value in figs:
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
