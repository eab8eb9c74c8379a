#!/usr/bin/env python3
"""Draws doc/plots/conversion_tt.png from a conversion run's conv.txt (outside CI).

Usage: python3 doc/plots/plot_conversion.py RUN_FOLDER VIN OUT.png
RUN_FOLDER is a conversion run's folder (it holds conv.txt), for example
build/signoff/fanrise/spec/conversion/tt_vin_0.2 after `make test` or `signoff run`.
The plot: v1 and v2 (differential, end of p1), the output y, and both integrators'
output common mode, over the first 60 cycles from EN.
"""
import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
_ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.join(_ROOT, "benches"))
sys.path.insert(0, os.path.join(_ROOT, "model"))
import conversion as cv  # noqa: E402
import fanrise_meas as fm  # noqa: E402


def main(folder, vin, out):
    d = fm.read_wrdata(os.path.join(folder, "conv.txt"))
    t = fm.column(d, "time")
    vdd = float(np.max(fm.column(d, "v(vdd)")))
    n = np.arange(60)
    t_p1 = (cv.N_RESET + n + 0.5) * cv.T - 30e-9
    t_rd = (cv.N_RESET + 1 + n) * cv.T
    def diff(a, b, ts):
        return fm.sample_at(t, fm.column(d, a), ts) - fm.sample_at(t, fm.column(d, b), ts)
    def cm(a, b, ts):
        return (fm.sample_at(t, fm.column(d, a), ts) + fm.sample_at(t, fm.column(d, b), ts)) / 2
    v1 = diff("v(xfr.v1p)", "v(xfr.v1n)", t_p1)
    v2 = diff("v(xfr.v2p)", "v(xfr.v2n)", t_p1)
    y, _ = fm.codes(fm.sample_at(t, fm.column(d, "v(qh)"), t_rd),
                    fm.sample_at(t, fm.column(d, "v(ql)"), t_rd), vdd)
    fig, ax = plt.subplots(3, 1, figsize=(7, 6), sharex=True)
    ax[0].plot(n, 1e3 * v1, ".-", label="v1")
    ax[0].plot(n, 1e3 * v2, ".-", label="v2")
    ax[0].set_ylabel("mV, differential")
    ax[0].legend(loc="upper right")
    ax[1].step(n, y, where="mid")
    ax[1].set_ylabel("y")
    ax[1].set_title(f"running mean {np.cumsum(y)[-1] / len(y):.3f} (ideal {vin / 0.8:.3f})",
                    fontsize=9)
    ax[2].plot(n, 1e3 * (cm("v(xfr.v1p)", "v(xfr.v1n)", t_p1) - 0.8), ".-", label="int1 CM - vcm")
    ax[2].plot(n, 1e3 * (cm("v(xfr.v2p)", "v(xfr.v2n)", t_p1) - 0.8), ".-", label="int2 CM - vcm")
    ax[2].set_ylabel("mV")
    ax[2].set_xlabel("cycle from EN")
    ax[2].legend(loc="upper right")
    fig.suptitle(f"Fanrise, conversion bench, vin = {vin} V, schematic ({folder.rstrip('/').split('/')[-1]})",
                 fontsize=10)
    fig.tight_layout()
    fig.savefig(out, dpi=80)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        print(__doc__, file=sys.stderr)
        sys.exit(2)
    main(sys.argv[1], float(sys.argv[2]), sys.argv[3])
