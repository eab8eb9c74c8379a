#!/usr/bin/env python3
"""plot_offsets: the datasheet's trim table and calibration results"""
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
import offset as bench  # noqa: E402

USAGE = ("usage: python3 doc/plots/plot_offsets.py trim OUT.png OFFSET_RUN_FOLDER\n"
         "       python3 doc/plots/plot_offsets.py calibration OUT.png CALIBRATION_RUN_FOLDER...")
FOLDER = re.compile(r"^(\w+?)_sample_(\d+)$")
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.M)
SEED = re.compile(r"^\.option seed=(\d+)\s*$", re.M)
LIMIT_MV = 0.4


def figures(text, path):
    """{name: value} of the 'name = number' lines; each name once."""
    out = {}
    for name, word in FIGURE.findall(text):
        if name in out:
            raise fm.MeasError(f"{path}: {name} printed twice")
        try:
            out[name] = float(word)
        except ValueError:
            raise fm.MeasError(f"{path}: {name} unparsed: {word}")
        if not np.isfinite(out[name]):
            raise fm.MeasError(f"{path}: {name} is not finite")
    return out


def read_run(folder, names):
    """(corner, seed, figures) of one run folder; every name in names must be printed."""
    match = FOLDER.match(os.path.basename(os.path.normpath(folder)))
    if not match:
        raise fm.MeasError(f"{folder}: not a CORNER_sample_K run folder")
    log = os.path.join(folder, "command.log")
    header = os.path.join(folder, "header.spice")
    try:
        figs = figures(open(log).read(), log)
        seeds = SEED.findall(open(header).read())
    except OSError as e:
        raise fm.MeasError(f"missing run file: {e}")
    if not seeds or len(set(seeds)) != 1:
        raise fm.MeasError(f"{header}: no single mismatch seed")
    missing = [n for n in names if n not in figs]
    if missing:
        raise fm.MeasError(f"{log}: {missing[0]} not printed (did the run fail?)")
    return match.group(1), int(seeds[0]), figs


def plot_trim(out, folder):
    names = [f"offset_code_{code}_mv" for code in range(bench.N_CODES)]
    corner, seed, figs = read_run(folder, names + ["step_max_mv", "cover_margin_mv"])
    table = np.array([figs[n] for n in names])
    measured = sorted(bench.CODES)
    print(f"plot_offsets: {corner} seed {seed}: code 0 {table[0]:.3f} mV, mid-code "
          f"{table[bench.MID]:.3f} mV, code 127 {table[-1]:.3f} mV, largest step "
          f"{figs['step_max_mv']:.3f} mV", file=sys.stderr)

    fig, ax = plt.subplots(figsize=(6.4, 4.0))
    ax.plot(np.arange(bench.N_CODES), table, ".", ms=3,
            label="from the segment and LSB weights")
    ax.plot(measured, table[measured], "o", mfc="none", label="solved at the code")
    ax.axhline(0, color="k", lw=0.6)
    ax.axvline(bench.MID, color="0.5", lw=0.6, ls=":")
    ax.set_xlim(-2, bench.N_CODES + 1)
    ax.set_xlabel("trim code")
    ax.set_ylabel("offset at the modulator input (mV)")
    ax.set_title(f"Offset against trim code, DC, {corner} seed {seed}, "
                 f"largest step {figs['step_max_mv']:.3f} mV", fontsize=10)
    ax.grid(True, lw=0.3)
    ax.legend(loc="upper left", fontsize=8)
    fig.tight_layout()
    fig.savefig(out, dpi=100)
    plt.close(fig)


def plot_calibration(out, folders):
    names = ["offset_before_mv", "offset_after_signed_mv", "code"]
    runs = [read_run(f, names) for f in folders]
    corners = sorted({r[0] for r in runs})
    if len(corners) != 1:
        raise fm.MeasError(f"runs from more than one corner: {', '.join(corners)}")
    seeds = [r[1] for r in runs]
    if len(set(seeds)) != len(seeds):
        raise fm.MeasError("a seed appears twice")
    runs.sort(key=lambda r: r[1])
    seeds = np.array([r[1] for r in runs])
    before = np.array([r[2]["offset_before_mv"] for r in runs])
    after = np.array([r[2]["offset_after_signed_mv"] for r in runs])
    for r in runs:
        print(f"plot_offsets: seed {r[1]}: before {r[2]['offset_before_mv']:.3f} mV, after "
              f"{r[2]['offset_after_signed_mv']:.3f} mV, code {r[2]['code']:g}", file=sys.stderr)
    worst = int(np.argmax(np.abs(after)))
    print(f"plot_offsets: {len(runs)} seeds, worst |after| {abs(after[worst]):.3f} mV "
          f"at seed {seeds[worst]}", file=sys.stderr)

    fig, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 4.0), sharex=True)
    top.plot(seeds, before, "o", ms=4)
    top.axhline(0, color="k", lw=0.6)
    top.set_ylabel("at mid-code (mV)")
    top.set_title(f"Input offset before and after calibration, {corners[0]}, "
                  f"{len(runs)} seeds, model", fontsize=10)
    bottom.plot(seeds, after, "s", ms=4, color="C1")
    bottom.axhline(0, color="k", lw=0.6)
    for limit in (LIMIT_MV, -LIMIT_MV):
        bottom.axhline(limit, color="r", lw=0.8, ls="--")
    bottom.set_ylim(-1.5 * LIMIT_MV, 1.5 * LIMIT_MV)
    bottom.set_ylabel("calibrated (mV)")
    bottom.text(seeds[0], LIMIT_MV * 1.05, f"+-{LIMIT_MV} mV", fontsize=8, color="r")
    bottom.set_xlabel("mismatch seed")
    bottom.set_xticks(seeds)
    for ax in (top, bottom):
        ax.grid(True, lw=0.3)
    fig.tight_layout()
    fig.savefig(out, dpi=100)
    plt.close(fig)


def main(argv):
    if len(argv) < 3 or argv[0] not in ("trim", "calibration"):
        print(USAGE, file=sys.stderr)
        return 2
    what, out, folders = argv[0], argv[1], argv[2:]
    try:
        if not os.path.isdir(os.path.dirname(os.path.abspath(out))):
            raise fm.MeasError(f"no folder for {out}")
        if what == "trim":
            if len(folders) != 1:
                raise fm.MeasError("the trim table takes one offset run folder")
            plot_trim(out, folders[0])
        else:
            plot_calibration(out, folders)
    except (fm.MeasError, OSError) as e:
        print(f"plot_offsets: FAILED: {e}", file=sys.stderr)
        return 1
    print(f"plot_offsets: wrote {out}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
