"""fanrise_model: block simulations to the real-number model's parameters, and its runs"""
import math
import os
import re
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import fanrise_meas as fm  # noqa: E402
import noise  # noqa: E402
import offset  # noqa: E402

MODEL_SOURCES = [os.path.join(ROOT, "model", "fr_model.sv"),
                 os.path.join(ROOT, "model", "fr_model_tb.sv")]
EXECUTABLE = "Vfr_model_tb"

UNIT_V = fm.SPAN_V      # one DAC unit at the input, V
OSR = 128
T = 7.8125e-6           # clock period, 128 kHz
N_TRIM = 128

SCALARS = ["unit_v", "int1_leak", "int1_gain_x", "int1_gain_y", "int1_clip",
           "int2_leak", "int2_gain", "int2_clip",
           "sum_h_c1", "sum_h_c2", "sum_h_th", "sum_l_c1", "sum_l_c2", "sum_l_th",
           "sample_gain_error", "sample_quad", "noise_sigma",
           "int1_sat", "int1_hold", "int2_sat", "int2_hold"]

# R4.10: the charge each integrator holds past its saturated output (DAC units at its
# output), which the way back must undo first; from the transistors' overload run at tt
# (crossings/crossings.toml overload, core extracted): int1's output left its 2.105-unit
# limit 0.07 units late on the first cycle back, int2's lost the next 0.38 units of steps.
INT_HOLD = {"int1_hold": 0.07, "int2_hold": 0.38}

# cap_mim_m3_1 groups by cell and nets (top plate, bottom plate), both sides
INT_CAPS = {
    "fr_int1": {"cs_p": ("tpp", "bp"), "cs_n": ("tpn", "bn"),
                "cint_p": ("sump", "outp"), "cint_n": ("sumn", "outn")},
    "fr_dac": {"cdac_p": ("tpp", "bp"), "cdac_n": ("tpn", "bn")},
    "fr_int2": {"c2s_p": ("tpp", "bp"), "c2s_n": ("tpn", "bn"),
                "cint2_p": ("sump", "outp"), "cint2_n": ("sumn", "outn")},
}
SUM_CAPS = {"cx_p": ("outp", "bxp"), "cx_n": ("outn", "bxn"),
            "c1_p": ("outp", "b1p"), "c1_n": ("outn", "b1n"),
            "c2_p": ("outp", "b2p"), "c2_n": ("outn", "b2n"),
            "cth_p": ("outp", "btp"), "cth_n": ("outn", "btn")}

# Quantizer ramps: one strobe every 250 ns; three passes about each nominal threshold
# (the comparator offset is 3.5 mV sigma at its input, 33 mV at x): 20 mV a strobe over
# +-0.2 V at x, then 2 mV a strobe over +-14 mV and 0.5 mV a strobe over +-3 mV about the
# result before, each window wider than half the step before by 1.5 mV or more.
# The runs share the mismatch sample: the same instances in the same order and seed.
RAMP_PERIOD = 250e-9
RAMP_PASSES = ((0.2, 21), (0.014, 15), (0.003, 13))   # (half width at x in V, strobes)
RAMP_MISREAD_MAX = 2
# A later pass whose threshold falls outside its window runs again twice as wide, at most
# twice: the comparator's threshold moves by a mV or two with the strobes before it.
RAMP_RETRIES = 2


class OutsideRamp(fm.MeasError):
    """The decisions of a ramp do not change inside it."""

# Sampling bench: a cycle at 0 V after the reset (its first step carries the reset's
# release), then +0.4, -0.4 and 0 V
SAMPLING_LEVELS = (0.0, 0.4, -0.4, 0.0)
SAMPLING_RESET = 2e-6


# ---------------------------------------------------------------- simulator
def simulate(work, name, text):
    """Runs deck text as name.sp in work, one thread; returns the log or raises."""
    os.makedirs(work, exist_ok=True)
    with open(os.path.join(work, ".spiceinit"), "w") as f:
        f.write("set num_threads=1\n")
    with open(os.path.join(work, f"{name}.sp"), "w") as f:
        f.write(text)
    path = os.path.join(work, f"{name}.log")
    if os.path.exists(path):
        os.remove(path)
    r = subprocess.run(["ngspice", "-b", "-o", f"{name}.log", f"{name}.sp"], cwd=work,
                       stdin=subprocess.DEVNULL, capture_output=True, text=True)
    log = open(path).read() if os.path.exists(path) else ""
    if r.returncode != 0:
        raise fm.MeasError(f"{name}: ngspice exited {r.returncode}")
    fm.check_sim_log(log)
    return log


def figure(log, name):
    """The number printed once as 'name = number' in a log."""
    found = re.findall(r"^\s*" + re.escape(name) + r"\s*=\s*(\S+)\s*$", log, re.M)
    if len(found) != 1:
        raise fm.MeasError(f"{name} printed {len(found)} times, not once")
    try:
        value = float(found[0])
    except ValueError:
        raise fm.MeasError(f"{name} unparsed: {found[0]}")
    if not math.isfinite(value):
        raise fm.MeasError(f"{name} is not finite")
    return value


def cap_probes(text, instance, cell, groups, label=""):
    """Control lines that echo the simulator's value of every capacitor of groups in
    instance (of cell), and the list of (label + group, element) they print."""
    lines, probes = [], []
    for group, (top, bottom) in groups.items():
        try:
            caps = noise.read_caps(text, cell, top, bottom)
        except noise.NoiseBenchError as e:
            raise fm.MeasError(f"capacitors: {e}")
        for name, _, _, mult in caps:
            if mult != 1:
                raise fm.MeasError(f"{cell}.{name}: mult={mult:g} is not read by the probe")
            element = f"c.{instance}.{name}.c1".lower()
            lines += [f"let cv = @{element}[c]",
                      f'echo "capval {label}{group} {element} $&cv"']
            probes.append((label + group, element))
    return lines, probes


def cap_totals(log, probes):
    """{group: total F} from the echoed capacitor values; every probe exactly once."""
    values = {}
    for line in log.splitlines():
        words = line.split()
        if len(words) != 4 or words[0] != "capval":
            continue
        try:
            values[(words[1], words[2])] = float(words[3])
        except ValueError:
            raise fm.MeasError(f"unparsed capacitor line: {line.strip()}")
    totals = {}
    for probe in probes:
        if probe not in values:
            raise fm.MeasError(f"no simulator value for {probe[1]}")
        if not 1e-16 < values[probe] < 1e-10:
            raise fm.MeasError(f"{probe[1]} = {values[probe]} F is no MIM unit")
        totals[probe[0]] = totals.get(probe[0], 0.0) + values[probe]
    return totals


def nominal_totals(text, cell, groups):
    """{group: nominal total F} from the netlist's sizes (no mismatch)."""
    try:
        return {g: noise.nominal_total(noise.read_caps(text, cell, top, bottom))
                for g, (top, bottom) in groups.items()}
    except noise.NoiseBenchError as e:
        raise fm.MeasError(f"capacitors: {e}")


def ports(text, cell):
    for line in text.splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1].lower() == cell:
            return words[2:]
    raise fm.MeasError(f"subckt {cell} not found")


def deck_head(p, title):
    return [title, f".include {p['header']}", f".include {p['netlist']}"]


# ---------------------------------------------------------------- the integrators' capacitors
def integrator_caps(p, text, work):
    """Simulator values (this sample) of fr_int1's, fr_dac's and fr_int2's capacitors;
    read after parsing, no analysis."""
    lines = deck_head(p, "* fanrise model: integrator and DAC capacitors")
    control, probes = [], []
    for cell, groups in INT_CAPS.items():
        instance = "x" + cell
        # Tie every port to ground: the deck is parsed only, never solved.
        lines.append(f"X{cell} " + " ".join("0" for _ in ports(text, cell)) + f" {cell}")
        more, found = cap_probes(text, instance, cell, groups)
        control += more
        probes += found
    lines += [".control"] + control + ["quit", ".endc", ".end"]
    log = simulate(work, "caps", "\n".join(lines) + "\n")
    return cap_totals(log, probes)


# ---------------------------------------------------------------- OTA gain and range
def ota_gain_range(p, work):
    """DC gain (times), linear output range (V a side) and saturated differential output
    (V) of both OTAs, from benches/ota_swing.sp with this sample's header and netlist."""
    try:
        body = open(os.path.join(ROOT, "benches", "ota_swing.sp")).read().splitlines()
    except OSError as e:
        raise fm.MeasError(f"ota_swing deck: {e}")
    text = "\n".join([body[0], f".include {p['header']}", f".include {p['netlist']}"]
                     + body[1:]) + "\n"
    log = simulate(work, "ota_swing", text)
    out = {}
    for ota in (1, 2):
        out[f"ota{ota}_gain"] = 10 ** (figure(log, f"ota{ota}_gain_mid_db") / 20)
        out[f"ota{ota}_swing_lo_v"] = figure(log, f"ota{ota}_swing_lo_v")
        out[f"ota{ota}_swing_hi_v"] = figure(log, f"ota{ota}_swing_hi_v")
        out[f"ota{ota}_sat_v"] = figure(log, f"ota{ota}_sat_v")
    return out


def clip_units(lo, hi, vcm):
    """Differential range, in DAC units, of an output that swings from lo to hi a side:
    the nearer end to vcm, both sides moving."""
    half = min(vcm - lo, hi - vcm)
    if not half > 0:
        raise fm.MeasError(f"no output range: {lo} to {hi} V about {vcm} V")
    return 2 * half / UNIT_V


# ---------------------------------------------------------------- leak from finite gain
def integrator_step(c_in, c_int, c_other, gain):
    """(leak, input weight, other weight) of a delaying SC integrator around an OTA of
    DC gain A, from the charge on its summing node.

    In p2 the input capacitor c_in (and c_other, the DAC's on int1) joins the summing
    node s, which sits at -v/A. Before the transfer the node holds -c_in x (sampled) and
    c_int (s_old - v_old) = -c_int v_old (1 + 1/A); after it, (c_in + c_other) s +
    c_int (s - v) = -v [c_int (1 + 1/A) + (c_in + c_other)/A]. Equal charges give
        v[n+1] = leak v[n] + w_in x - w_other y
        leak = c_int (1 + 1/A) / D,  w_in = c_in / D,  w_other = c_other / D,
        D = c_int (1 + 1/A) + (c_in + c_other)/A.
    The summing node's own parasitic capacitance adds to D over A and is left out."""
    if not (c_in > 0 and c_int > 0 and c_other >= 0 and gain > 1):
        raise fm.MeasError("integrator step: bad capacitors or gain")
    d = c_int * (1 + 1 / gain) + (c_in + c_other) / gain
    return c_int * (1 + 1 / gain) / d, c_in / d, c_other / d


def integrator_coefficients(caps, gains, vref_diff):
    """int1 and int2 coefficients, each side from its own capacitors, averaged over the
    two sides (a differential step is the mean of the sides' steps)."""
    out = {"int1_leak": 0.0, "int1_gain_x": 0.0, "int1_gain_y": 0.0,
           "int2_leak": 0.0, "int2_gain": 0.0}
    for side in ("p", "n"):
        leak, w_x, w_y = integrator_step(caps[f"cs_{side}"], caps[f"cint_{side}"],
                                         caps[f"cdac_{side}"], gains["ota1_gain"])
        out["int1_leak"] += leak / 2
        out["int1_gain_x"] += w_x / 2
        # scale the DAC by VREFP - VREFN
        out["int1_gain_y"] += w_y * vref_diff / UNIT_V / 2
        leak, w, _ = integrator_step(caps[f"c2s_{side}"], caps[f"cint2_{side}"], 0.0,
                                     gains["ota2_gain"])
        out["int2_leak"] += leak / 2
        out["int2_gain"] += w / 2
    return out


# ---------------------------------------------------------------- quantizer thresholds
def sum_weights(caps):
    """(c1, c2) of one summation: each branch's share of its side's total, both sides
    averaged, relative to the input branch's."""
    weight = {}
    for branch in ("cx", "c1", "c2", "cth"):
        weight[branch] = sum(caps[f"{branch}_{s}"] / sum(caps[f"{b}_{s}"]
                                                         for b in ("cx", "c1", "c2", "cth"))
                             for s in ("p", "n")) / 2
    return weight["c1"] / weight["cx"], weight["c2"] / weight["cx"], weight["cth"] / weight["cx"]


def ramp_sources(name, center, half_width, vcm, n_strobes):
    x0, x1 = center - half_width, center + half_width
    t1 = n_strobes * RAMP_PERIOD
    return [f"V{name}P {name}ph 0 PWL(0 {vcm + x0 / 2} {t1:.6e} {vcm + x1 / 2})",
            f"R{name}P {name}ph {name}p 10k",
            f"V{name}N {name}nh 0 PWL(0 {vcm - x0 / 2} {t1:.6e} {vcm - x1 / 2})",
            f"R{name}N {name}nh {name}n 10k"]


def quantizer_deck(p, text, centers, half_width, strobes, name):
    """Both summations with their comparators, v1 = v2 = 0, x ramped slowly through
    each threshold (centers: H and L, V at x); (deck, probes)."""
    vdd, vcm = p["vdd"], p["vcm"]
    tp = RAMP_PERIOD
    t_stop = strobes * tp

    def pulse(name, rise, fall, low, high):
        return (f"V{name} {name}h 0 PULSE({low} {high} {rise:.4e} 2n 2n "
                f"{fall - rise - 2e-9:.4e} {tp:.4e})")

    lines = deck_head(p, "* fanrise model: quantizer thresholds")
    lines += [
        f"VVDD vdd 0 {vdd}",
        f"VVCM vcmh 0 {vcm}", "RVCM vcmh vcm 100",
        f"VVREFP vrefph 0 {p['vrefp']}", "RVREFP vrefph vrefp 100",
        f"VVREFN vrefnh 0 {p['vrefn']}", "RVREFN vrefnh vrefn 100",
        "* integrator outputs at balance, through 1 kohm",
        f"VV1 v1h 0 {vcm}", "RV1P v1h v1p 1k", "RV1N v1h v1n 1k",
        f"VV2 v2h 0 {vcm}", "RV2P v2h v2p 1k", "RV2N v2h v2n 1k",
        "* phases of one strobe period: top reset p1, sampling p1d, sharing p2, strobe pc",
        pulse("p1", 0.0, 120e-9, 0, vdd), "Rp1 p1h p1 1k",
        pulse("p1d", 0.0, 130e-9, 0, vdd), "Rp1d p1dh p1d 1k",
        pulse("p1db", 0.0, 130e-9, vdd, 0), "Rp1db p1dbh p1db 1k",
        pulse("p2", 140e-9, 245e-9, 0, vdd), "Rp2 p2h p2 1k",
        pulse("pc", 200e-9, 240e-9, 0, vdd), "Rpc pch pc 1k",
        "* latch reset over the first period only",
        f"VRST rsth 0 PWL(0 0 {tp:.4e} 0 {tp + 2e-9:.4e} {vdd})", "RRST rsth rstb 1k",
        "* x ramps for the H and L thresholds (+-1/2 unit), 10 kohm a pin",
    ]
    lines += ramp_sources("xh", centers[0], half_width, vcm, strobes)
    lines += ramp_sources("xl", centers[1], half_width, vcm, strobes)
    lines += [
        "* the modulator's two levels (spice/fanrise.spice)",
        "XSUMH xhp xhn v1p v1n v2p v2n vrefn vrefp vcm shp shn p1 p1d p1db p2 vdd 0 fr_sum",
        "XCMPH shn shp pc rstb qh qhb vdd 0 fr_cmp",
        "XSUML xlp xln v1p v1n v2p v2n vrefp vrefn vcm slp sln p1 p1d p1db p2 vdd 0 fr_sum",
        "XCMPL slp sln pc rstb ql qlb vdd 0 fr_cmp",
        "* the DAC decoder and a pin on each output",
        "CQH qh 0 120f", "CQHB qhb 0 20f", "CQL ql 0 120f", "CQLB qlb 0 20f",
        ".save v(xhp) v(xhn) v(xlp) v(xln) v(qh) v(ql) v(qhb) v(qlb) v(shp) v(shn) v(slp) v(sln)",
        "* reltol 1e-4: at the default the latches' decisions scatter about the threshold",
        ".options method=gear reltol=1e-4",
        f".tran 1n {t_stop:.6e} 0 5n",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=7",
    ]
    probes = []
    for instance in ("xsumh", "xsuml"):
        more, found = cap_probes(text, instance, "fr_sum", SUM_CAPS, f"{instance}:")
        lines += more
        probes += found
    lines += ["run",
              f"wrdata {name}.txt v(xhp) v(xhn) v(xlp) v(xln) v(qh) v(ql) v(qhb) v(qlb) "
              "v(shp) v(shn) v(slp) v(sln)",
              "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", probes


def ramp_threshold(x, q, rising):
    """x at which the decisions q (0/1, one a strobe, x increasing) change: the
    midpoint between the last strobe of the one side and the first of the other,
    where the split misreads the fewest strobes. rising: q goes 0 to 1.

    Raises when no change lies inside the ramp or more than RAMP_MISREAD_MAX strobes
    disagree with the best split."""
    x = np.asarray(x, dtype=float)
    q = np.asarray(q, dtype=int)
    if x.size < 4 or x.size != q.size or np.any(np.diff(x) <= 0):
        raise fm.MeasError("a ramp needs increasing x and one decision a strobe")
    want = q if rising else 1 - q
    # count misreads of each split
    ones_before = np.concatenate(([0], np.cumsum(want)))
    zeros_after = np.concatenate((np.cumsum((1 - want)[::-1])[::-1], [0]))
    misreads = ones_before + zeros_after
    k = int(np.argmin(misreads))
    if k == 0 or k == x.size:
        raise OutsideRamp("the threshold lies outside the ramp")
    if misreads[k] > RAMP_MISREAD_MAX:
        raise fm.MeasError(f"{int(misreads[k])} strobes disagree with the threshold")
    return float((x[k - 1] + x[k]) / 2)


def comparator_split(x, vc, x_threshold):
    """A threshold split into the summation's part and the comparator's own offset.

    x: the ramp's input at each strobe (V), vc: the comparator's input just before each
    strobe (V, as the comparator reads it), x_threshold: where its decisions change.
    The summation is linear, vc = g x + c, so its own threshold is -c / g and the
    comparator's offset is its input at the threshold, g x_threshold + c.
    Returns (g, summation threshold at x in V, comparator offset in V)."""
    x = np.asarray(x, dtype=float)
    vc = np.asarray(vc, dtype=float)
    if x.size < 3 or x.size != vc.size or not np.all(np.isfinite(x)) \
            or not np.all(np.isfinite(vc)) or np.ptp(x) <= 0:
        raise fm.MeasError("comparator split: needs a ramp of finite x and inputs")
    g, c = np.polyfit(x, vc, 1)
    if abs(g) < 1e-3:
        raise fm.MeasError("comparator split: the comparator's input does not follow x")
    return float(g), float(-c / g), float(g * x_threshold + c)


def quantizer_pass(p, text, work, centers, half_width, strobes, name):
    """({'h': threshold, 'l': threshold} at x in V, capacitor totals, {'h': (x, vc),
    'l': ...} the ramp and the comparator's input at each strobe) of one ramp."""
    deck, probes = quantizer_deck(p, text, centers, half_width, strobes, name)
    log = simulate(work, name, deck)
    totals = cap_totals(log, probes)
    data = fm.read_wrdata(os.path.join(work, f"{name}.txt"))
    t = fm.column(data, "time")
    # read x at p1d, decisions 30 ns after pc
    periods = np.arange(1, strobes)
    t_sample = periods * RAMP_PERIOD + 130e-9
    t_decide = periods * RAMP_PERIOD + 230e-9
    t_strobe = periods * RAMP_PERIOD + 199e-9
    thresholds, ramps = {}, {}
    # H reads shn - shp, L reads slp - sln (their pins in fanrise.spice)
    for level, rising, (a, b) in (("h", True, ("shn", "shp")), ("l", False, ("slp", "sln"))):
        xp = fm.sample_at(t, fm.column(data, f"v(x{level}p)"), t_sample)
        xn = fm.sample_at(t, fm.column(data, f"v(x{level}n)"), t_sample)
        ramps[level] = (xp - xn, fm.sample_at(t, fm.column(data, f"v({a})"), t_strobe)
                        - fm.sample_at(t, fm.column(data, f"v({b})"), t_strobe))
        q = fm.logic_levels(fm.sample_at(t, fm.column(data, f"v(q{level})"), t_decide),
                            p["vdd"], f"q{level}")
        qb = fm.logic_levels(fm.sample_at(t, fm.column(data, f"v(q{level}b)"), t_decide),
                             p["vdd"], f"q{level}b")
        if np.any(q == qb):
            raise fm.MeasError(f"comparator {level.upper()}: q and qb equal at a strobe")
        thresholds[level] = ramp_threshold(xp - xn, q, rising)
    return thresholds, totals, ramps


def quantizer(p, text, work):
    """Each comparator's threshold at x (DAC units, offsets included) and each
    summation's c1, c2 (this sample's capacitors)."""
    centers = (UNIT_V / 2, -UNIT_V / 2)
    for k, (half_width, strobes) in enumerate(RAMP_PASSES):
        retries = RAMP_RETRIES if k else 0
        for attempt in range(retries + 1):
            name = f"quantizer{k}" + (f"_wide{attempt}" if attempt else "")
            try:
                found, totals, ramps = quantizer_pass(p, text, work, centers,
                                                      half_width * 2 ** attempt, strobes, name)
                break
            except OutsideRamp:
                if attempt == retries:
                    raise
        centers = (found["h"], found["l"])
        if k == 0:
            wide = ramps
    out = {}
    for level, th in zip(("h", "l"), centers):
        out[f"sum_{level}_th"] = th / UNIT_V
        caps = {g.split(":")[1]: v for g, v in totals.items() if g.startswith(f"xsum{level}:")}
        c1, c2, cth = sum_weights(caps)
        out[f"sum_{level}_c1"], out[f"sum_{level}_c2"] = c1, c2
        out[f"sum_{level}_cth_ratio"] = cth
        # R4.11: the threshold's two parts, from the first (widest) ramp's line
        g, th_sum, vos = comparator_split(*wide[level], th)
        out[f"sum_{level}_th_sum"] = th_sum / UNIT_V
        out[f"cmp_{level}_vos_mv"] = 1e3 * vos
    return out


# ---------------------------------------------------------------- input sampling
def sampling_deck(p, text):
    """fr_int1 around fr_ota1 taking 0, +0.4, -0.4 and 0 V in four cycles after the
    reset (one copy, so its offset and capacitors are common to the steps)."""
    vdd, vcm = p["vdd"], p["vcm"]
    edges = {name: [] for name in ("p1", "p1d", "p2", "pdac2", "x")}
    for k, level in enumerate(SAMPLING_LEVELS):
        start = SAMPLING_RESET + k * T
        edges["p1"].append((start + T / 2 - 0.1e-6, start + T))
        edges["p1d"].append((start + T / 2 - 0.09e-6, start + T))
        edges["p2"].append((start + T / 2 - 0.08e-6, start + T - 20e-9))
        edges["pdac2"].append((start + T / 2 + 0.22e-6, start + T - 30e-9))

    def pwl_on(intervals):
        points = [(0.0, 0)]
        for a, b in intervals:
            points += [(a, 0), (a + 2e-9, vdd), (b, vdd), (b + 2e-9, 0)]
        return "PWL(" + " ".join(f"{t:.6e} {v}" for t, v in points) + ")"

    def pwl_off(intervals):
        points = [(0.0, vdd)]
        for a, b in intervals:
            points += [(a, vdd), (a + 2e-9, 0), (b, 0), (b + 2e-9, vdd)]
        return "PWL(" + " ".join(f"{t:.6e} {v}" for t, v in points) + ")"

    p1_low = edges["p1"]
    p1d_low = edges["p1d"]
    # step the input late in p2, switches open
    x_points = [(0.0, SAMPLING_LEVELS[0])]
    for k in range(1, len(SAMPLING_LEVELS)):
        t_move = SAMPLING_RESET + k * T - 100e-9
        x_points += [(t_move, SAMPLING_LEVELS[k - 1]), (t_move + 2e-9, SAMPLING_LEVELS[k])]
    xp = " ".join(f"{t:.6e} {vcm + x / 2}" for t, x in x_points)
    xn = " ".join(f"{t:.6e} {vcm - x / 2}" for t, x in x_points)
    t_stop = SAMPLING_RESET + len(SAMPLING_LEVELS) * T - 10e-9
    unit = "sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03"
    lines = deck_head(p, "* fanrise model: int1 sampling at 0, +0.4, -0.4 and 0 V")
    lines += [
        f"VDD vdd 0 {vdd}",
        f"VCMS vcms 0 {vcm}", "RVCM vcms vcm 100",
        "* fr_bias and fr_trim at mid-code: vcmi, OTA1's bias and the fold currents follow",
        "* the corner and the sample",
        f"IIBIAS vdd ib {p['ibias']}",
        "XB ib vcmi ibias ib2 ibt ibc vdd 0 fr_bias",
        "* OTA2's and fr_clkgen's diodes on their sinks, as in the modulator",
        "XD2 ib2 ib2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=4 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58",
        "XDC ibc ibc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=4 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58",
        "XT foldp foldn vdd 0 0 0 0 0 0 ibt vdd 0 fr_trim",
        "* phases, host-like, 2 ns edges",
        f"VP1 p1 0 {pwl_off(p1_low)}",
        f"VP1B p1b 0 {pwl_on(p1_low)}",
        f"VP1D p1d 0 {pwl_off(p1d_low)}",
        f"VP1DB p1db 0 {pwl_on(p1d_low)}",
        f"VP2 p2 0 {pwl_on(edges['p2'])}",
        f"VP2B p2b 0 {pwl_off(edges['p2'])}",
        f"VPD2 pdac2 0 {pwl_on(edges['pdac2'])}",
        f"VPD2B pdac2b 0 {pwl_off(edges['pdac2'])}",
        f"VRST rst 0 PWL(0 {vdd} {SAMPLING_RESET - 0.5e-6:.6e} {vdd} "
        f"{SAMPLING_RESET - 0.498e-6:.6e} 0)",
        f"VRSTB rstb 0 PWL(0 0 {SAMPLING_RESET - 0.5e-6:.6e} 0 "
        f"{SAMPLING_RESET - 0.498e-6:.6e} {vdd})",
        "VP1C p1c 0 0",
        f"VP1CB p1cb 0 {vdd}",
        "* input through 10 kohm a pin",
        f"VIP iph 0 PWL({xp})", "RIP iph inp 10k",
        f"VIN inh 0 PWL({xn})", "RIN inh inn 10k",
        "XINT inp inn vcm vcmi tpp tpn sump sumn outp outn cmfb vbcm p1 p1b p1d p1db p1d p1db"
        " p1c p1cb p2 p2b pdac2 pdac2b rst rstb vdd 0 fr_int1",
        "XOTA sumn sump outp outn cmfb foldp foldn vbcm ibias vdd 0 fr_ota1",
        "* the DAC's capacitors at zero (bottom plates at vcm), 8 units a side",
    ]
    lines += [f"XCDP{k} tpp vcm {unit}" for k in range(1, 9)]
    lines += [f"XCDN{k} tpn vcm {unit}" for k in range(1, 9)]
    lines += ["* int2's and the summations' sampling load, 4 units a side"]
    lines += [f"XCLP{k} outp vcm {unit}" for k in range(1, 5)]
    lines += [f"XCLN{k} outn vcm {unit}" for k in range(1, 5)]
    lines += [".save v(outp) v(outn)",
              ".options method=gear reltol=1e-4",
              f".tran 5n {t_stop:.6e} 0 20n",
              ".control",
              "set wr_singlescale",
              "set wr_vecnames",
              "option numdgt=7"]
    probes = []
    for group, (top, bottom) in INT_CAPS["fr_int1"].items():
        more, found = cap_probes(text, "xint", "fr_int1", {group: (top, bottom)})
        lines += more
        probes += found
    for side, node in (("p", "tpp"), ("n", "tpn")):
        for k in range(1, 9):
            element = f"c.xcd{side}{k}.c1"
            lines += [f"let cv = @{element}[c]", f'echo "capval cdac_{side} {element} $&cv"']
            probes.append((f"cdac_{side}", element))
    lines += ["run", "wrdata sampling.txt v(outp) v(outn)", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", probes


def sampling_terms(steps, leak, weight):
    """(sample_gain_error, sample_quad per DAC unit, asymmetry) from the three steps.

    steps: v1 after each cycle and before the first, (v0, v after the settling
    cycle, v+, v-, vz), volts. Each step less the leak of the one before,
    v[k] - leak v[k-1] = off + g1 x + g2 x^2, fitted through x = +0.4, -0.4 and 0 V;
    the offset is the trim table's, so off is dropped.
    weight: the step per volt that this copy's capacitors and gain predict."""
    if len(steps) != 5:
        raise fm.MeasError("sampling: five readings expected")
    _, v0, v_pos, v_neg, v_zero = steps
    d_pos = v_pos - leak * v0
    d_neg = v_neg - leak * v_pos
    d_zero = v_zero - leak * v_neg
    x = SAMPLING_LEVELS[1]
    g1 = (d_pos - d_neg) / (2 * x)
    g2 = (d_pos + d_neg - 2 * d_zero) / (2 * x * x)
    if not (g1 > 0 and weight > 0):
        raise fm.MeasError(f"sampling: no positive gain (step {g1:.4g} a volt)")
    return g1 / weight - 1, g2 / g1 * UNIT_V, 2 * g2 * x / g1


def sampling(p, text, work, ota1_gain):
    deck, probes = sampling_deck(p, text)
    log = simulate(work, "sampling", deck)
    caps = cap_totals(log, probes)
    data = fm.read_wrdata(os.path.join(work, "sampling.txt"))
    t = fm.column(data, "time")
    v = fm.column(data, "v(outp)") - fm.column(data, "v(outn)")
    times = [SAMPLING_RESET + T / 2 - 0.12e-6]
    times += [SAMPLING_RESET + (k + 1) * T - 40e-9 for k in range(len(SAMPLING_LEVELS))]
    steps = fm.sample_at(t, v, times)
    leak, weight = 0.0, 0.0
    for side in ("p", "n"):
        lk, w, _ = integrator_step(caps[f"cs_{side}"], caps[f"cint_{side}"],
                                   caps[f"cdac_{side}"], ota1_gain)
        leak += lk / 2
        weight += w / 2
    error, quad, asym = sampling_terms(steps, leak, weight)
    return {"sample_gain_error": error, "sample_quad": quad, "sampling_asym_ppm": asym * 1e6,
            "sampling_steps_mv": [1e3 * s for s in steps]}


# ---------------------------------------------------------------- noise and offset
def temperature(p):
    if "temp" in p:
        return float(p["temp"])
    try:
        for line in open(p["header"]):
            words = line.split()
            if len(words) == 2 and words[0].lower() == ".temp":
                return float(words[1])
    except (OSError, ValueError) as e:
        raise fm.MeasError(f"temperature from the header: {e}")
    raise fm.MeasError("no .temp in the header")


def noise_estimate_uv(p, work):
    """In-band input-referred noise (uVrms), the noise bench's estimate at this sample."""
    os.makedirs(work, exist_ok=True)
    env = dict(os.environ)
    env.update({"SIGNOFF_HEADER": p["header"], "SIGNOFF_NETLIST": p["netlist"],
                "SIGNOFF_DIR": work, "SIGNOFF_TEMP": str(temperature(p)),
                "SIGNOFF_VDD": str(p["vdd"]), "SIGNOFF_VCM": str(p["vcm"]),
                "SIGNOFF_IBIAS": str(p["ibias"])})
    r = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "noise.py")], cwd=ROOT,
                       env=env, stdin=subprocess.DEVNULL, capture_output=True, text=True)
    with open(os.path.join(work, "noise.out"), "w") as f:
        f.write(r.stdout + r.stderr)
    if r.returncode != 0:
        raise fm.MeasError(f"noise bench exited {r.returncode}: {r.stderr.strip()[-200:]}")
    return figure(r.stdout, "vn_inband_uv")


def noise_sigma(vn_inband_v, osr=OSR):
    """White noise a sample (DAC units) that puts vn_inband_v rms in band: s^2/OSR."""
    if not vn_inband_v >= 0:
        raise fm.MeasError("negative noise")
    return vn_inband_v * math.sqrt(osr) / UNIT_V


# ---------------------------------------------------------------- all parameters
def block_parameters(p):
    """The model's parameters from block simulations at p's corner and sample.

    p: corner, header, netlist, dir, vdd, vcm, vrefp, vrefn, ibias (as the benches'
    dicts). Returns a dict of the model's scalars, 'trim_offset_mv' (128 values) and
    'blocks' (the figures behind them and the nominal loop's parameters)."""
    try:
        text = open(p["netlist"]).read()
    except OSError as e:
        raise fm.MeasError(f"netlist: {e}")
    base = os.path.join(p["dir"], "blocks")
    vref_diff = p["vrefp"] - p["vrefn"]

    # simulate OTA gain and range
    gains = ota_gain_range(p, os.path.join(base, "ota"))
    params = {"unit_v": UNIT_V,
              "int1_clip": clip_units(gains["ota1_swing_lo_v"], gains["ota1_swing_hi_v"], p["vcm"]),
              "int2_clip": clip_units(gains["ota2_swing_lo_v"], gains["ota2_swing_hi_v"], p["vcm"])}
    for k in (1, 2):
        params[f"int{k}_sat"] = gains[f"ota{k}_sat_v"] / UNIT_V
        if not params[f"int{k}_sat"] >= params[f"int{k}_clip"]:
            raise fm.MeasError(f"OTA{k} saturates below the end of its linear range")
    params.update(INT_HOLD)

    # read integrator and DAC capacitors
    caps = integrator_caps(p, text, os.path.join(base, "caps"))
    params.update(integrator_coefficients(caps, gains, vref_diff))

    # ramp both quantizer levels
    quant = quantizer(p, text, os.path.join(base, "quantizer"))
    for key in ("sum_h_c1", "sum_h_c2", "sum_h_th", "sum_l_c1", "sum_l_c2", "sum_l_th"):
        params[key] = quant[key]

    # sample both full-scale ends
    samp = sampling(p, text, os.path.join(base, "sampling"), gains["ota1_gain"])
    params["sample_gain_error"] = samp["sample_gain_error"]
    params["sample_quad"] = samp["sample_quad"]

    # size noise, tabulate the trim
    # The estimate's flicker share is spread white: the same power in band, a flat shape.
    vn_uv = noise_estimate_uv(p, os.path.join(base, "noise"))
    params["noise_sigma"] = noise_sigma(vn_uv * 1e-6)
    table = offset.offset_table(dict(p, dir=os.path.join(base, "offset")))
    params["trim_offset_mv"] = [float(table[c]) for c in range(N_TRIM)]

    # the nominal loop: nominal capacitors and thresholds; noise, offsets and the
    # sampling error off; the corner's OTA gains and output ranges kept
    nominal = {}
    for cell, groups in INT_CAPS.items():
        nominal.update(nominal_totals(text, cell, groups))
    ideal = dict(params)
    ideal.update(integrator_coefficients(nominal, gains, UNIT_V))
    c1, c2, cth = sum_weights(nominal_totals(text, "fr_sum", SUM_CAPS))
    ideal.update({"sum_h_c1": c1, "sum_h_c2": c2, "sum_h_th": cth,
                  "sum_l_c1": c1, "sum_l_c2": c2, "sum_l_th": -cth,
                  "sample_gain_error": 0.0, "sample_quad": 0.0,
                  "noise_sigma": 0.0, "trim_offset_mv": [0.0] * N_TRIM})

    params["blocks"] = {
        "ota1_gain_db": 20 * math.log10(gains["ota1_gain"]),
        "ota2_gain_db": 20 * math.log10(gains["ota2_gain"]),
        "ota1_range_mv": params["int1_clip"] * UNIT_V * 1e3,
        "ota2_range_mv": params["int2_clip"] * UNIT_V * 1e3,
        "ota1_sat_mv": params["int1_sat"] * UNIT_V * 1e3,
        "ota2_sat_mv": params["int2_sat"] * UNIT_V * 1e3,
        "cs_pf": (caps["cs_p"] + caps["cs_n"]) / 2 * 1e12,
        "cdac_pf": (caps["cdac_p"] + caps["cdac_n"]) / 2 * 1e12,
        "cint1_pf": (caps["cint_p"] + caps["cint_n"]) / 2 * 1e12,
        "c2s_pf": (caps["c2s_p"] + caps["c2s_n"]) / 2 * 1e12,
        "cint2_pf": (caps["cint2_p"] + caps["cint2_n"]) / 2 * 1e12,
        "sum_h_cth_ratio": quant["sum_h_cth_ratio"],
        "sum_l_cth_ratio": quant["sum_l_cth_ratio"],
        "sum_h_th_sum": quant["sum_h_th_sum"],
        "sum_l_th_sum": quant["sum_l_th_sum"],
        "cmp_h_vos_mv": quant["cmp_h_vos_mv"],
        "cmp_l_vos_mv": quant["cmp_l_vos_mv"],
        "sampling_asym_ppm": samp["sampling_asym_ppm"],
        "vn_inband_uv": vn_uv,
        "offset_mid_mv": params["trim_offset_mv"][64],
        "ideal": ideal,
    }
    return params


def ideal_parameters(params):
    """The nominal loop's parameters: nominal capacitors and thresholds; noise, offsets and
    the sampling error off; the corner's OTA gains and output ranges kept (block_parameters' 'blocks'.'ideal')."""
    try:
        return params["blocks"]["ideal"]
    except (KeyError, TypeError):
        raise fm.MeasError("no ideal parameters")


def write_parameters(params, path):
    """One 'name value' a line, as fr_model reads them; every value finite."""
    lines = []
    for name in SCALARS:
        if name not in params:
            raise fm.MeasError(f"parameter {name} missing")
        value = float(params[name])
        if not math.isfinite(value):
            raise fm.MeasError(f"parameter {name} is not finite")
        lines.append(f"{name} {value!r}")
    table = params.get("trim_offset_mv")
    if table is None or len(table) != N_TRIM:
        raise fm.MeasError(f"the trim table needs {N_TRIM} offsets")
    for code, value in enumerate(table):
        value = float(value)
        if not math.isfinite(value):
            raise fm.MeasError(f"trim offset at code {code} is not finite")
        lines.append(f"trim_offset_mv_{code} {value!r}")
    with open(path, "w") as f:
        f.write("\n".join(lines) + "\n")


# ---------------------------------------------------------------- the model's runs
def build(work):
    """Builds the model's testbench with Verilator in work; returns the executable."""
    os.makedirs(work, exist_ok=True)
    obj = os.path.join(work, "obj_dir")
    exe = os.path.join(obj, EXECUTABLE)
    r = subprocess.run(["verilator", "--binary", "-j", "1", "--top-module", "fr_model_tb",
                        "-Mdir", obj] + MODEL_SOURCES, cwd=work,
                       stdin=subprocess.DEVNULL, capture_output=True, text=True)
    with open(os.path.join(work, "verilator.log"), "w") as f:
        f.write(r.stdout + r.stderr)
    if r.returncode != 0 or not os.path.isfile(exe):
        raise fm.MeasError(f"Verilator build failed: {r.stderr.strip()[-300:]}")
    return exe


def executable(work):
    """The testbench built in work, rebuilt when a model source is newer."""
    exe = os.path.join(work, "obj_dir", EXECUTABLE)
    if os.path.isfile(exe) and all(os.path.getmtime(s) <= os.path.getmtime(exe)
                                   for s in MODEL_SOURCES):
        return exe
    return build(work)


def read_record(path, cycles):
    """{y, v1, v2, u, clip} arrays from the testbench's output, one row a cycle."""
    try:
        words = open(path).read().split()
    except OSError as e:
        raise fm.MeasError(f"no model output: {e}")
    try:
        data = np.array(words, dtype=float)
    except ValueError:
        raise fm.MeasError(f"{path}: unparsed model output")
    if data.size != 5 * cycles:
        raise fm.MeasError(f"{path}: {data.size} values, expected {cycles} rows of 5")
    data = data.reshape(cycles, 5)
    if not np.all(np.isfinite(data)):
        raise fm.MeasError(f"{path}: non-finite model output")
    y = data[:, 0]
    if not np.all(np.isin(y, (-1.0, 0.0, 1.0))):
        raise fm.MeasError(f"{path}: output codes outside -1, 0, +1")
    return {"y": y.astype(int), "v1": data[:, 1], "v2": data[:, 2], "u": data[:, 3],
            "clip": data[:, 4].astype(int)}


def run_record(params, work, vin_array, trim=64, seed=1, cal=False, name="run"):
    """Runs the model from the reset on the input sequence (V, one a cycle); returns
    the record of read_record."""
    vin = np.asarray(vin_array, dtype=float)
    if vin.ndim != 1 or vin.size == 0 or not np.all(np.isfinite(vin)):
        raise fm.MeasError("the input must be a finite sequence")
    if not 0 <= int(trim) < N_TRIM:
        raise fm.MeasError(f"trim {trim} outside 0..127")
    exe = executable(work)
    param_path = os.path.join(work, f"{name}.params")
    stimulus = os.path.join(work, f"{name}.vin")
    output = os.path.join(work, f"{name}.out")
    write_parameters(params, param_path)
    np.savetxt(stimulus, vin, fmt="%.12e")
    if os.path.exists(output):
        os.remove(output)
    r = subprocess.run([exe, f"+model_params={param_path}", f"+model_seed={int(seed)}",
                        f"+stimulus={stimulus}", f"+output={output}", f"+trim={int(trim)}",
                        f"+cal={1 if cal else 0}"], cwd=work, stdin=subprocess.DEVNULL,
                       capture_output=True, text=True)
    if r.returncode != 0:
        raise fm.MeasError(f"model run exited {r.returncode}: {(r.stdout + r.stderr).strip()[-300:]}")
    return read_record(output, vin.size)


def run_dc(params, work, vin, cycles, trim=64, seed=1):
    """(y, v1, v2) of cycles cycles from the reset with a DC input vin (V)."""
    if int(cycles) < 1:
        raise fm.MeasError("at least one cycle")
    rec = run_record(params, work, np.full(int(cycles), float(vin)), trim, seed, name="dc")
    return rec["y"], rec["v1"], rec["v2"]


def run_wave(params, work, vin_array, trim=64, seed=1):
    """(y, v1, v2) from the reset with a sampled input, one value a cycle (V)."""
    rec = run_record(params, work, vin_array, trim, seed, name="wave")
    return rec["y"], rec["v1"], rec["v2"]
