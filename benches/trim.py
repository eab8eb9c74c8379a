#!/usr/bin/env python3
"""trim: the 7-bit trim at the modulator input"""
import os
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import fanrise_meas as fm  # noqa: E402
import noise  # noqa: E402  (netlist capacitor reading)
import fanrise_deck as fd  # noqa: E402

T = fd.T
N_RESET = 1
N_CYC = 7
CODES = [64, 0, 16, 32, 48, 80, 96, 112, 65, 66, 68, 72, 127]



def deck(p):
    vdd = p["vdd"]
    t_en = (N_RESET + 0.25) * T
    t_stop = (N_RESET + N_CYC + 0.6) * T
    lines = [
        f"* fanrise trim bench, {p['corner']}",
        f".include {p['header']}",
        f".include {p['netlist']}",
    ]
    lines += fd.host_sources(p, t_en, cal=True, trim_code=0)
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
    for code in CODES:
        for k in range(7):
            lines.append(f"alter VT{k} dc = {vdd if code >> k & 1 else 0}")
        lines += ["run", f"wrdata trim_{code}.txt v(v1p) v(v1n)", "destroy all"]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def drift(path):
    """v1 (differential) drift per cycle, from the end of p1 of cycles 2 .. N_CYC - 1."""
    d = fm.read_wrdata(path)
    t = fm.column(d, "time")
    ts = [(N_RESET + n + 0.5) * T - 30e-9 for n in range(2, N_CYC)]
    v1 = fm.sample_at(t, fm.column(d, "v(v1p)"), ts) - fm.sample_at(t, fm.column(d, "v(v1n)"), ts)
    return fm.slope(v1)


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
        with open(os.path.join(p["dir"], "trim.sp"), "w") as f:
            f.write(deck(p))
        r = subprocess.run(["ngspice", "-b", "-o", "trim.log", "trim.sp"], cwd=p["dir"],
                           stdin=subprocess.DEVNULL, capture_output=True, text=True)
        log_path = os.path.join(p["dir"], "trim.log")
        log = open(log_path).read() if os.path.exists(log_path) else ""
        if r.returncode != 0:
            raise fm.MeasError(f"ngspice exited {r.returncode}")
        fm.check_sim_log(log)
        off = {c: 1e3 * drift(os.path.join(p["dir"], f"trim_{c}.txt")) / a1 for c in CODES}
        seg = {16 * s: off[16 * s] for s in range(8)}
        lsb = {b: off[64 + 2 ** b] - off[64] for b in range(4)}
        table = fm.trim_offsets(seg, lsb)
        span, step = fm.trim_span_step(table)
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
    return 0


if __name__ == "__main__":
    sys.exit(main())
