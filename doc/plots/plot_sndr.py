#!/usr/bin/env python3
"""plot_sndr: the datasheet's SNDR sweep and spectrum"""
import os
import re
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
_ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.join(_ROOT, "benches"))
sys.path.insert(0, os.path.join(_ROOT, "model"))
import fanrise_meas as fm  # noqa: E402
import fanrise_model as model  # noqa: E402
import sndr as bench  # noqa: E402
from plot_offsets import FOLDER, figures  # noqa: E402

USAGE = "usage: python3 doc/plots/plot_sndr.py OUT_DIR SNDR_RUN_FOLDER..."
SWEEP_LINE = re.compile(r"^sndr: (model|ideal) at (-?\d+) dBFS: (\S+) dB$", re.M)
SPECTRUM_DBFS = -1
LIMIT_DB = 72
AGREE_DB = 0.01


def read_run(folder):
    """Corner, sample, printed figures and sweep lines of one sndr run folder."""
    match = FOLDER.match(os.path.basename(os.path.normpath(folder)))
    if not match:
        raise fm.MeasError(f"{folder}: not a CORNER_sample_K run folder")
    path = os.path.join(folder, "command.log")
    try:
        text = open(path).read()
    except OSError as e:
        raise fm.MeasError(f"no command log: {e}")
    figs = figures(text, path)
    for name in ("peak_sndr_db", "peak_amplitude_dbfs"):
        if name not in figs:
            raise fm.MeasError(f"{path}: no {name} (did the run fail?)")
    sweeps = {"model": {}, "ideal": {}}
    for kind, dbfs, word in SWEEP_LINE.findall(text):
        sweeps[kind][int(dbfs)] = float(word)
    for kind in sweeps:
        missing = [a for a in bench.AMPLITUDES_DBFS if a not in sweeps[kind]]
        if missing:
            raise fm.MeasError(f"{path}: no {kind} result at {missing} dBFS")
    return {"folder": folder, "corner": match.group(1), "sample": int(match.group(2)),
            "figures": figs, "printed": sweeps}


def record(folder, kind, dbfs):
    """The output code of one sweep point after the settling cycles, as volts at the input."""
    path = os.path.join(folder, "model", f"{kind}_{dbfs}.out")
    rec = model.read_record(path, bench.SETTLE + bench.RECORD)
    return rec["y"][bench.SETTLE:] * fm.SPAN_V


def sweep(run, kind):
    """[(dBFS, SNDR)] recomputed from the run's records; each must match the printed value."""
    out = []
    for dbfs in bench.AMPLITUDES_DBFS:
        value, _ = bench.sndr(record(run["folder"], kind, dbfs), bench.TONE_BIN)
        printed = run["printed"][kind][dbfs]
        if abs(value - printed) > AGREE_DB:
            raise fm.MeasError(f"{run['folder']}: {kind} at {dbfs} dBFS recomputes to "
                               f"{value:.3f} dB, the run printed {printed:.3f} dB")
        print(f"plot_sndr: {kind} at {dbfs} dBFS: {value:.2f} dB", file=sys.stderr)
        out.append((dbfs, value))
    return out


def spectrum_dbfs(x):
    """(Hz, dBFS) of a record under the bench's Hann window; a full-scale tone reads 0 dBFS."""
    n = x.size
    w = bench.hann(n)
    amplitude = 2 * np.abs(np.fft.rfft(x * w)) / np.sum(w)
    freq = np.arange(amplitude.size) * bench.FS / n
    with np.errstate(divide="ignore"):
        level = 20 * np.log10(amplitude / bench.FULL_SCALE_V)
    return freq[1:], level[1:]


def plot_sweep(run, real, ideal, out):
    fig, ax = plt.subplots(figsize=(6.4, 4.0))
    ax.plot(*zip(*real), "o-", label="model, noise and mismatch from block simulations")
    ax.plot(*zip(*ideal), "s--", label="nominal loop (noise, offsets, sampling error off)")
    ax.axhline(LIMIT_DB, color="k", lw=0.8, ls=":")
    ax.text(-19.8, LIMIT_DB - 1.8, f"{LIMIT_DB} dB", fontsize=8)
    ax.set_xlabel("input amplitude (dBFS, 0 dBFS = 0.4 V differential)")
    ax.set_ylabel("SNDR, 0.5 to 500 Hz (dB)")
    ax.set_title(f"SNDR against amplitude, 50.29 Hz tone, {run['corner']} sample "
                 f"{run['sample']}", fontsize=10)
    ax.grid(True, lw=0.3)
    ax.legend(loc="lower right", fontsize=8)
    fig.tight_layout()
    fig.savefig(out, dpi=100)
    plt.close(fig)


def plot_spectrum(run, value, out):
    freq, level = spectrum_dbfs(record(run["folder"], "model", SPECTRUM_DBFS))
    fig, ax = plt.subplots(figsize=(6.4, 4.0))
    ax.axvspan(bench.BAND[0], bench.BAND[1], color="0.9", lw=0)
    ax.semilogx(freq, level, lw=0.4, rasterized=True)
    ax.text(1, 5, "band 0.5 to 500 Hz", fontsize=8)
    ax.set_xlim(freq[0], bench.FS / 2)
    ax.set_ylim(-160, 10)
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("dBFS (Hann, 0.49 Hz bins)")
    ax.set_title(f"Output spectrum at {SPECTRUM_DBFS} dBFS, {run['corner']} sample "
                 f"{run['sample']}, SNDR {value:.1f} dB", fontsize=10)
    ax.grid(True, which="both", lw=0.2)
    fig.tight_layout()
    fig.savefig(out, dpi=100)
    plt.close(fig)


def main(argv):
    if len(argv) < 2:
        print(USAGE, file=sys.stderr)
        return 2
    out_dir, folders = argv[0], argv[1:]
    try:
        if not os.path.isdir(out_dir):
            raise fm.MeasError(f"no output folder {out_dir}")

        # pick the run with the lowest peak
        runs = [read_run(f) for f in folders]
        for run in runs:
            print(f"plot_sndr: {run['corner']} sample {run['sample']}: peak "
                  f"{run['figures']['peak_sndr_db']:.2f} dB at "
                  f"{run['figures']['peak_amplitude_dbfs']:g} dBFS", file=sys.stderr)
        worst = min(runs, key=lambda r: r["figures"]["peak_sndr_db"])
        print(f"plot_sndr: worst is {worst['corner']} sample {worst['sample']}", file=sys.stderr)

        # recompute both sweeps from the records
        real = sweep(worst, "model")
        ideal = sweep(worst, "ideal")
        value = dict(real)[SPECTRUM_DBFS]

        # draw
        sweep_png = os.path.join(out_dir, f"sndr_{worst['corner']}.png")
        spectrum_png = os.path.join(out_dir, f"spectrum_{worst['corner']}.png")
        plot_sweep(worst, real, ideal, sweep_png)
        plot_spectrum(worst, value, spectrum_png)
    except (fm.MeasError, OSError) as e:
        print(f"plot_sndr: FAILED: {e}", file=sys.stderr)
        return 1
    print(f"plot_sndr: wrote {sweep_png} and {spectrum_png}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
