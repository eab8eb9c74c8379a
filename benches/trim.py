#!/usr/bin/env python3
"""trim: the 7-bit trim at the modulator input"""
import os
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import fanrise_meas as fm  # noqa: E402
import noise  # noqa: E402  (netlist capacitor reading)
import fanrise_deck as fd  # noqa: E402

T = fd.T
N_RESET = 1
# printed order: mid-code, the unary segments, the LSB codes, 127
CODES = [64, 0, 16, 32, 48, 80, 96, 112, 65, 66, 68, 72, 127]
# simulated order: offsets of alternating sign keep v1 near zero
ORDER = [64, 0, 127, 16, 112, 32, 96, 48, 80, 65, 66, 68, 72]
FIRST = 2       # first sampled cycle after EN (the reset's release settles first)
SETTLE = 1      # cycles after a code step, not read
READS = 2       # cycle steps read for each code
STEP_DELAY = 100e-9
SETTLED_REL = 2e-3
SETTLED_ABS = 0.5e-6


def t_sample(n):
    """End of p1 of cycle n after EN, less 30 ns."""
    return (N_RESET + n + 0.5) * T - 30e-9


def schedule(order=ORDER, first=FIRST, settle=SETTLE, reads=READS):
    """[(code, step time or None, cycles read)]: each code holds from its step, shortly
    after the last sample of the one before, and is read settle cycles later."""
    out, n = [], first
    for j, code in enumerate(order):
        if j == 0:
            out.append((code, None, list(range(n, n + reads + 1))))
        else:
            step = t_sample(n) + STEP_DELAY
            n += settle
            out.append((code, step, list(range(n, n + reads + 1))))
        n += reads
    return out


def trim_pwl(plan, vdd):
    """PWL sources for the trim pins t6..t0, 2 ns edges at each code step."""
    lines = []
    for k in range(6, -1, -1):
        level = vdd if plan[0][0] >> k & 1 else 0
        points = [(0.0, level)]
        for code, step, _ in plan[1:]:
            new = vdd if code >> k & 1 else 0
            if new != level:
                points += [(step, level), (step + 2e-9, new)]
                level = new
        pwl = " ".join(f"{t:.7e} {v}" for t, v in points)
        lines.append(f"VT{k} t{k}h 0 PWL({pwl})")
    return lines


def deck(p, plan):
    t_en = (N_RESET + 0.25) * T
    t_stop = t_sample(plan[-1][2][-1]) + 0.1 * T
    lines = [
        f"* fanrise trim bench, {p['corner']}",
        f".include {p['header']}",
        f".include {p['netlist']}",
    ]
    # the host's sources, the trim pins driven by the code steps
    lines += fd.host_sources(p, t_en, cal=True, trim_code=None)
    lines += trim_pwl(plan, p["vdd"])
    lines += [
        "* the input pins through 10 kohm at vcm (CAL high shorts int1's input anyway)",
        "RINP vcm inp 10k", "RINN vcm inn 10k",
    ]
    lines += [
        "XBIAS ibias vcmi ib1 ib2 ibt ibc vdd 0 fr_bias",
        "XCLK clk en cal ibc p1 p1b p1d p1db p1x p1xb p1c p1cb p2 p2b pc"
        " pdac1 pdac1b pdac2 pdac2b rst rstb vdd 0 fr_clkgen",
        "XINT1 inp inn vcm vcmi tpp tpn s1p s1n v1p v1n cmfb1 vbcm1 p1 p1b p1d p1db p1x p1xb"
        " p1c p1cb p2 p2b pdac2 pdac2b rst rstb vdd 0 fr_int1",
        "XOTA1 s1n s1p v1p v1n cmfb1 foldp foldn vbcm1 ib1 vdd 0 fr_ota1",
        "XTRIM foldp foldn t6 t5 t4 t3 t2 t1 t0 ibt vdd 0 fr_trim",
        "* the DAC at zero: qh = ql = 0",
        "XDAC 0 0 pdac1 pdac1b pdac2 pdac2b p1 p1b vrefp vrefn vcm tpp tpn vdd 0 fr_dac",
        "XINT2 v1p v1n vcm vcmi s2p s2n v2p v2n cmfb2 vbcm2 p1 p1b p1d p1db p2 p2b rst rstb"
        " vdd 0 fr_int2",
        "XOTA2 s2n s2p v2p v2n cmfb2 vbcm2 ib2 vdd 0 fr_ota2",
        "XSUMH inp inn v1p v1n v2p v2n vrefn vrefp vcm shp shn p1 p1d p1db p2 vdd 0 fr_sum",
        "XSUML inp inn v1p v1n v2p v2n vrefp vrefn vcm slp sln p1 p1d p1db p2 vdd 0 fr_sum",
        ".save v(v1p) v(v1n)",
    ]
    lines += fd.tran_head(t_stop)
    lines += ["run", "wrdata trim.txt v(v1p) v(v1n)", "rusage all", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def drifts(data, plan):
    """{code: v1 (differential) drift per cycle}, the least-squares slope of v1 at the
    end of p1 over each code's read cycles.

    Raises when a code's steps differ by more than SETTLED_REL of the drift plus
    SETTLED_ABS: the step before had not settled.  OTA1's finite gain alone makes
    successive steps differ by about 3e-4 of v1 (a leak of 3e-4 a cycle)."""
    t = fm.column(data, "time")
    vp, vn = fm.column(data, "v(v1p)"), fm.column(data, "v(v1n)")
    out = {}
    for code, _, cycles in plan:
        if code in out:
            raise fm.MeasError(f"code {code} read twice")
        ts = [t_sample(n) for n in cycles]
        v1 = fm.sample_at(t, vp, ts) - fm.sample_at(t, vn, ts)
        out[code] = fm.slope(v1)
        steps = np.diff(v1)
        spread = float(steps.max() - steps.min())
        if spread > SETTLED_REL * abs(out[code]) + SETTLED_ABS:
            raise fm.MeasError(f"code {code}: steps of v1 differ by {spread * 1e6:.3g} uV,"
                               " not settled")
    return out


def main():
    try:
        p = {k: fm.env("SIGNOFF_" + k.upper()) for k in ("corner", "header", "netlist", "dir")}
        for k in ("vdd", "vcm", "vrefp", "vrefn", "ibias"):
            p[k] = float(fm.env("SIGNOFF_" + k.upper()))
        try:
            text = open(p["netlist"]).read()
            cs = noise.nominal_total(noise.read_caps(text, "fr_int1", "tpp", "bp"))
            cint = noise.nominal_total(noise.read_caps(text, "fr_int1", "sump", "outp"))
        except (OSError, noise.NoiseBenchError) as e:
            raise fm.MeasError(f"capacitors of fr_int1: {e}")
        a1 = cs / cint
        plan = schedule()
        if sorted(c for c, _, _ in plan) != sorted(CODES):
            raise fm.MeasError("the simulated codes are not the printed ones")
        with open(os.path.join(p["dir"], "trim.sp"), "w") as f:
            f.write(deck(p, plan))
        r = subprocess.run(["ngspice", "-b", "-o", "trim.log", "trim.sp"], cwd=p["dir"],
                           stdin=subprocess.DEVNULL, capture_output=True, text=True)
        log_path = os.path.join(p["dir"], "trim.log")
        log = open(log_path).read() if os.path.exists(log_path) else ""
        if r.returncode != 0:
            raise fm.MeasError(f"ngspice exited {r.returncode}")
        fm.check_sim_log(log)
        d = drifts(fm.read_wrdata(os.path.join(p["dir"], "trim.txt")), plan)
        off = {c: 1e3 * d[c] / a1 for c in CODES}
        seg = {16 * s: off[16 * s] for s in range(8)}
        lsb = {b: off[64 + 2 ** b] - off[64] for b in range(4)}
        table = fm.trim_offsets(seg, lsb)
        span, step = fm.trim_span_step(table)
        sense = fm.trim_sense(off)
    except fm.MeasError as e:
        print(f"trim: FAILED: {e}", file=sys.stderr)
        return 1
    print(f"a1 = {a1:.6g}")
    print(f"offset_mid_mv = {off[64]:.6g}")
    for c in CODES[1:]:
        print(f"offset_{c}_mv = {off[c]:.6g}")
    print(f"step_mid_mv = {abs(table[65] - table[64]):.6g}")
    print(f"check127_mv = {off[127] - table[127]:.6g}")
    print(f"span_mv = {span:.6g}")
    print(f"step_max_mv = {step:.6g}")
    print(f"trim_sense_mv = {sense:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
