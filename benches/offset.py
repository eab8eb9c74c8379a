#!/usr/bin/env python3
"""offset: OTA1's offset at the modulator input against the trim code, at DC."""
import os
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import fanrise_meas as fm  # noqa: E402
import noise  # noqa: E402

MID = 64
N_CODES = 128
# Measured codes: mid-code, the unary segments, the LSB codes and 127 as a check
CODES = [64, 0, 16, 32, 48, 80, 96, 112, 65, 66, 68, 72, 127]
ROW = "offset_row"

# Limits of a sane operating point under the servo
MAX_OTA_OFFSET_V = 0.1
MAX_CM_ERROR_V = 0.01


def params_from_env():
    p = {k: fm.env("SIGNOFF_" + k.upper()) for k in ("corner", "header", "netlist", "dir")}
    for k in ("vdd", "vcm", "ibias"):
        try:
            p[k] = float(fm.env("SIGNOFF_" + k.upper()))
        except ValueError:
            raise fm.MeasError(f"SIGNOFF_{k.upper()} is not a number")
    return p


def noise_gain(text):
    """(Cs + Cdac)/Cs from the cap_mim_m3_1 units of fr_int1 and fr_dac, both sides."""
    try:
        cs = sum(noise.nominal_total(noise.read_caps(text, "fr_int1", top, bottom))
                 for top, bottom in (("tpp", "bp"), ("tpn", "bn")))
        cdac = sum(noise.nominal_total(noise.read_caps(text, "fr_dac", top, bottom))
                   for top, bottom in (("tpp", "bp"), ("tpn", "bn")))
    except noise.NoiseBenchError as e:
        raise fm.MeasError(f"capacitors: {e}")
    return (cs + cdac) / cs


def deck(p):
    """OTA1 with fr_trim and fr_bias under a DC servo, one operating point a code."""
    vdd = p["vdd"]
    lines = [
        f"* fanrise offset bench, {p['corner']}",
        f".include {p['header']}",
        f".include {p['netlist']}",
        "",
        "* supply and the host's bias current",
        f"VVDD vddh 0 DC {vdd}",
        "RVDD vddh vdd 1",
        f"IIBIAS vdd ibias DC {p['ibias']}",
        "",
        "* blocks under test",
        "XBIAS ibias vcmi ib1 ib2 ibt ibc vdd 0 fr_bias",
        "XOTA1 ginp ginn outp outn cmfb foldp foldn vbcm ib1 vdd 0 fr_ota1",
        "XTRIM foldp foldn t6 t5 t4 t3 t2 t1 t0 ibt vdd 0 fr_trim",
        "",
        "* other clients of fr_bias",
        "XD2 ib2 ib2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=4 nf=1 ad=2.9 as=2.9"
        " pd=20.58 ps=20.58",
        "XDC ibc ibc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=4 nf=1 ad=2.9 as=2.9"
        " pd=20.58 ps=20.58",
        "",
        "* Bench servo, as in ota1_ac.sp. The output common mode is held at vcm through",
        "* cmfb, and each gate sits at vcmi -+ (outp - outn)/2, a unity DC feedback, so",
        "* v(ginn) - v(ginp) is the summing-node difference at a balanced output.",
        f"BCM cmfb 0 v = v(vbcm) + 30*((v(outp)+v(outn))/2 - {p['vcm']})",
        "BGN ginn 0 v = v(vcmi) + 0.5*(v(outp)-v(outn))",
        "BGP ginp 0 v = v(vcmi) - 0.5*(v(outp)-v(outn))",
        "",
        "* host pins at 0 / VDD through 1 kohm",
    ]
    for k in range(6, -1, -1):
        lines += [f"VT{k} t{k}h 0 DC 0", f"RT{k} t{k}h t{k} 1k"]

    # Tighten the tolerances: the default reltol leaves 0.45 mV on the gates, and one
    # code solved by gmin stepping came out 0.14 mV off at the OTA's input.
    lines += ["", ".options reltol=1e-6 vntol=1e-9"]
    lines += ["", ".control", "save v(ginn) v(ginp) v(outp) v(outn)"]

    # Solve each code as its own op. A dc sweep of the pins fell back to gmin stepping
    # at almost every point (Newton from the last point reached NaN), 3 min for 128 codes.
    for code in CODES:
        lines += [f"alter VT{k} dc = {vdd if code >> k & 1 else 0}" for k in range(7)]
        lines += [
            "op",
            "let vos = v(ginn) - v(ginp)",
            f"let cm = (v(outp) + v(outn))/2 - {p['vcm']}",
            f'echo "{ROW} {code} $&vos $&cm"',
            "destroy all",
        ]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def parse_rows(text, codes=CODES):
    """{code: (vos, cm)} in V from the deck's echoed rows; every code exactly once."""
    rows = {}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] != ROW:
            continue
        try:
            code, vos, cm = int(words[1]), float(words[2]), float(words[3])
        except (IndexError, ValueError):
            raise fm.MeasError(f"unparsed row: {line.strip()[:80]}")
        if len(words) != 4 or not (np.isfinite(vos) and np.isfinite(cm)):
            raise fm.MeasError(f"bad row: {line.strip()[:80]}")
        if code not in codes or code in rows:
            raise fm.MeasError(f"unexpected or repeated code {code}")
        rows[code] = (vos, cm)
    missing = [c for c in codes if c not in rows]
    if missing:
        raise fm.MeasError(f"no result for codes {missing}")
    return rows


def full_table(measured, mid=MID):
    """All 128 offsets from the measured codes: each code from the segments and the LSB
    weights (fanrise_meas.trim_offsets), the measured codes as measured."""
    seg = {16 * s: measured[16 * s] for s in range(8)}
    lsb = {b: measured[mid + 2 ** b] - measured[mid] for b in range(4)}
    table = fm.trim_offsets(seg, lsb)
    predicted = table.copy()
    for code, value in measured.items():
        table[code] = value
    return table, predicted


def check_operating_point(rows):
    """Raises when the servo lost the OTA: a large input difference or output CM error."""
    for code, (vos, cm) in rows.items():
        if abs(vos) > MAX_OTA_OFFSET_V:
            raise fm.MeasError(f"OTA input difference {vos * 1e3:.1f} mV at code {code}")
        if abs(cm) > MAX_CM_ERROR_V:
            raise fm.MeasError(f"output common mode {cm * 1e3:.1f} mV off vcm at code {code}")


def _table_array(offsets):
    o = np.asarray(offsets, dtype=float)
    if o.shape != (N_CODES,) or not np.all(np.isfinite(o)):
        raise fm.MeasError(f"an offset table has {N_CODES} finite values")
    return o


def reaches(offsets, mid=MID):
    """(reach_pos, reach_neg): how far the trim moves the offset up and down from mid-code.

    reach_pos = max(o[0], o[127]) - o[mid], reach_neg = o[mid] - min(o[0], o[127]);
    both positive for a working trim, whichever end moves up."""
    o = _table_array(offsets)
    ends = (o[0], o[-1])
    return float(max(ends) - o[mid]), float(o[mid] - min(ends))


def cover_margin(offsets):
    """Reach left after cancelling the offset: the distance from zero to the nearer end of
    the range [min(o[0], o[127]), max(o[0], o[127])], negative when zero lies outside."""
    o = _table_array(offsets)
    ends = (o[0], o[-1])
    return float(min(max(ends), -min(ends)))


def simulate(p):
    """Writes and runs the deck in p['dir']; returns {code: (vos, cm)} in V."""
    os.makedirs(p["dir"], exist_ok=True)
    with open(os.path.join(p["dir"], "offset.sp"), "w") as f:
        f.write(deck(p))
    log_path = os.path.join(p["dir"], "offset.log")
    if os.path.exists(log_path):
        os.remove(log_path)
    r = subprocess.run(["ngspice", "-b", "-o", "offset.log", "offset.sp"], cwd=p["dir"],
                       stdin=subprocess.DEVNULL, capture_output=True, text=True)
    log = open(log_path).read() if os.path.exists(log_path) else ""
    if r.returncode != 0:
        raise fm.MeasError(f"ngspice exited {r.returncode}")
    fm.check_sim_log(log)
    rows = parse_rows(log)
    check_operating_point(rows)
    return rows


def measure(p):
    """(noise gain, {code: offset at the modulator input in mV}, largest CM error in mV)
    at the measured codes."""
    try:
        text = open(p["netlist"]).read()
    except OSError as e:
        raise fm.MeasError(f"netlist: {e}")
    gain = noise_gain(text)
    rows = simulate(p)
    measured = {code: 1e3 * gain * vos for code, (vos, _) in rows.items()}
    cm_max = 1e3 * max(abs(cm) for _, cm in rows.values())
    return gain, measured, cm_max


def offset_table(p):
    """{code: offset at the modulator input in mV} for codes 0..127, one mismatch sample
    (the one that signoff set in the header).

    p: corner, header, netlist, dir, vdd, vcm, ibias, as params_from_env() reads them."""
    _, measured, _ = measure(p)
    table, _ = full_table(measured)
    return {code: float(v) for code, v in enumerate(table)}


def main():
    try:
        p = params_from_env()
        gain, measured, cm_max = measure(p)
        table, predicted = full_table(measured)
        span, step = fm.trim_span_step(table)
        reach_pos, reach_neg = reaches(table)
        margin = cover_margin(table)
        sense = fm.trim_sense(measured)
    except (fm.MeasError, OSError) as e:
        print(f"offset: FAILED: {e}", file=sys.stderr)
        return 1
    print(f"noise_gain = {gain:.6g}")
    print(f"ota_offset_mid_mv = {table[MID] / gain:.6g}")
    print(f"cm_error_max_mv = {cm_max:.6g}")
    print(f"offset_mid_mv = {table[MID]:.6g}")
    print(f"reach_pos_mv = {reach_pos:.6g}")
    print(f"reach_neg_mv = {reach_neg:.6g}")
    print(f"span_mv = {span:.6g}")
    print(f"step_max_mv = {step:.6g}")
    print(f"step_mid_mv = {abs(table[MID + 1] - table[MID]):.6g}")
    print(f"check127_mv = {measured[127] - predicted[127]:.6g}")
    print(f"cover_margin_mv = {margin:.6g}")
    print(f"trim_sense_mv = {sense:.6g}")
    for code in range(N_CODES):
        print(f"offset_code_{code}_mv = {table[code]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
