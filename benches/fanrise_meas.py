"""Measurements of the Fanrise benches: reading ngspice output and computing figures.

Product code with its own tests (tests/test_fanrise_meas.py).  Every function raises
MeasError on a missing, garbled or out-of-range input: no figure is made up.
"""
import os
import re

import numpy as np

SPAN_V = 0.8  # full-scale span: -0.4 V to +0.4 V differential; y = +-1 stands for +-0.8 V
HALF_PERIOD = 7.8125e-6 / 2  # half a clock period at 128 kHz

class MeasError(Exception):
    """A measurement that cannot be made."""


def env(name):
    """An environment variable that signoff sets for a command bench; unset or empty fails."""
    v = os.environ.get(name)
    if not v:
        raise MeasError(f"{name} is not set")
    return v


def read_wrdata(path):
    """Reads a file written by ngspice's wrdata with wr_singlescale and wr_vecnames.

    Returns {name: array}; the first column is the scale ('time').
    """
    try:
        with open(path) as f:
            lines = [ln for ln in f.read().splitlines() if ln.strip()]
    except OSError as e:
        raise MeasError(f"no simulator output: {e}")
    if len(lines) < 3:
        raise MeasError(f"{path}: fewer than two data rows")
    names = lines[0].split()
    rows = []
    for n, ln in enumerate(lines[1:], start=2):
        parts = ln.split()
        if len(parts) != len(names):
            raise MeasError(f"{path}:{n}: {len(parts)} columns, header has {len(names)}")
        try:
            rows.append([float(p) for p in parts])
        except ValueError:
            raise MeasError(f"{path}:{n}: unparsed line: {ln[:80]}")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasError(f"{path}: non-finite values")
    t = data[:, 0]
    if np.any(np.diff(t) < 0):
        raise MeasError(f"{path}: time is not monotonic")
    return {name: data[:, k] for k, name in enumerate(names)}


def column(data, name):
    """One vector of read_wrdata's result, by name (case-insensitive)."""
    for k, v in data.items():
        if k.lower() == name.lower():
            return v
    raise MeasError(f"vector {name} missing from the simulator output")


def sample_at(t, v, times):
    """Linear interpolation of v(t) at the given times, all inside the simulated span."""
    times = np.asarray(times, dtype=float)
    if times.size == 0:
        raise MeasError("no sampling times")
    if times.min() < t[0] or times.max() > t[-1]:
        raise MeasError(
            f"sampling time outside the simulated span {t[0]:.3e}..{t[-1]:.3e} s")
    return np.interp(times, t, v)


def logic_levels(v, vdd, name="output"):
    """0/1 from voltages; each sample must lie within 10 % of a rail."""
    v = np.asarray(v, dtype=float)
    hi = v > 0.9 * vdd
    lo = v < 0.1 * vdd
    bad = ~(hi | lo)
    if np.any(bad):
        k = int(np.argmax(bad))
        raise MeasError(f"{name} at sample {k} is {v[k]:.3f} V, not a logic level")
    return hi.astype(int)


def codes(qh, ql, vdd):
    """Output y in {-1, 0, +1} from the comparator outputs QH and QL (voltages), and the
    count of samples with both high.  Both high is no valid output; it is decoded as
    fr_dac's decoder takes it, as 0 (no reference switched), and counted."""
    h = logic_levels(qh, vdd, "QH")
    l = logic_levels(ql, vdd, "QL")
    both = h & l
    return np.where(both, 0, h - l), int(both.sum())


def mean_error_pct(y, vin, span=SPAN_V):
    """Mean conversion error in % of span: |mean(y) x span - vin| / span x 100."""
    y = np.asarray(y, dtype=float)
    if y.size == 0:
        raise MeasError("no output codes")
    if not np.all(np.isin(y, (-1.0, 0.0, 1.0))):
        raise MeasError("output codes outside {-1, 0, +1}")
    return abs(y.mean() * span - vin) / span * 100.0


def settle_cycles(samples, target, tol):
    """First index from which every sample stays within target +- tol.

    Returns len(samples) when the last sample is still outside (never settled).
    """
    s = np.asarray(samples, dtype=float)
    if s.size == 0:
        raise MeasError("no samples")
    out = np.abs(s - target) > tol
    if not np.any(out):
        return 0
    return int(np.nonzero(out)[0][-1]) + 1


def recovery_cycles(v1, v2, normal, back, margin=1.25):
    """Cycles after the input comes back (index back) until both integrators stay within
    margin times their normal peaks for the rest of the record.

    v1, v2: one value a cycle; normal: (start, stop) index pairs of stretches in the
    normal pattern (before the overload and at the record's end), whose largest |v1| and
    |v2| are the normal peaks. Returns (cycles, peak1, peak2); cycles is len(v1) - back
    when the record ends outside (never recovered)."""
    a, b = np.asarray(v1, dtype=float), np.asarray(v2, dtype=float)
    if a.size != b.size or a.size == 0 or not np.all(np.isfinite(a)) \
            or not np.all(np.isfinite(b)):
        raise MeasError("recovery: v1 and v2 need equal, finite records")
    if not 0 <= back < a.size:
        raise MeasError("recovery: the input's return lies outside the record")
    picked = np.zeros(a.size, dtype=bool)
    for start, stop in normal:
        if not 0 <= start < stop <= a.size:
            raise MeasError(f"recovery: normal stretch {start}..{stop} outside the record")
        picked[start:stop] = True
    if not picked.any():
        raise MeasError("recovery: no normal stretch")
    peak1, peak2 = float(np.max(np.abs(a[picked]))), float(np.max(np.abs(b[picked])))
    if not (peak1 > 0 and peak2 > 0):
        raise MeasError("recovery: no normal pattern (zero peaks)")
    inside = (np.abs(a[back:]) <= margin * peak1) & (np.abs(b[back:]) <= margin * peak2)
    outside = np.nonzero(~inside)[0]
    cycles = 0 if outside.size == 0 else int(outside[-1]) + 1
    return cycles, peak1, peak2


def mean_power(t, v, i, t0, t1):
    """Time-averaged power v x (-i) over [t0, t1] (i: ngspice source current, negative
    when the source delivers)."""
    if not (t[0] <= t0 < t1 <= t[-1]):
        raise MeasError("power window outside the simulated span")
    m = (t >= t0) & (t <= t1)
    tt = t[m]
    p = (v * -i)[m]
    if tt.size < 2:
        raise MeasError("fewer than two points in the power window")
    return float(np.trapezoid(p, tt) / (tt[-1] - tt[0]))


def op_direct(text):
    """1 when the log shows a direct operating point, 0 when it needed gmin or source
    stepping; raises on a transient fallback, which leaves latches undefined (DR4)."""
    if not text:
        raise MeasError("empty simulator log")
    low = text.lower()
    if "transient op" in low:
        raise MeasError("the operating point fell back to a transient one")
    return 0 if ("gmin stepping" in low or "source stepping" in low) else 1


def check_sim_log(text):
    """Raises on ngspice errors in a batch log."""
    if not text:
        raise MeasError("empty simulator log")
    for ln in text.splitlines():
        if re.match(r"\s*(Error|ERROR)\b", ln) or "simulation(s) aborted" in ln:
            raise MeasError(f"simulator error: {ln.strip()[:120]}")
        if "doAnalyses: TRAN:  Timestep too small" in ln:
            raise MeasError(f"simulator error: {ln.strip()[:120]}")


def slope(samples):
    """Least-squares slope of samples against their index (per sample)."""
    y = np.asarray(samples, dtype=float)
    if y.size < 3 or not np.all(np.isfinite(y)):
        raise MeasError("a slope needs at least three finite samples")
    x = np.arange(y.size, dtype=float)
    x -= x.mean()
    return float(np.dot(x, y - y.mean()) / np.dot(x, x))


def trim_offsets(seg, lsb):
    """Offsets of all 128 trim codes from measured ones (any unit).

    seg: {16 s: offset} for s = 0..7 (the unary segments, 64 is mid-code);
    lsb: {b: offset(64 + 2^b) - offset(64)} for b = 0..3 (the binary LSB weights,
    the same in every segment).  offset(16 s + r) = seg[16 s] + sum of the weights of
    the bits set in r."""
    need = [16 * s for s in range(8)]
    if sorted(seg) != need or sorted(lsb) != [0, 1, 2, 3]:
        raise MeasError("trim_offsets needs segments 0, 16, ..., 112 and LSB weights 0..3")
    out = []
    for code in range(128):
        s, r = divmod(code, 16)
        out.append(seg[16 * s] + sum(lsb[b] for b in range(4) if r >> b & 1))
    return np.array(out)


def trim_span_step(offsets, mid=64):
    """(span, largest step) of a code-to-offset table: span is the smaller reach from
    mid-code to either end; the step is the largest |offset(c+1) - offset(c)|."""
    o = np.asarray(offsets, dtype=float)
    if o.size != 128 or not np.all(np.isfinite(o)):
        raise MeasError("a trim table has 128 finite offsets")
    span = min(abs(o[0] - o[mid]), abs(o[-1] - o[mid]))
    return float(span), float(np.max(np.abs(np.diff(o))))


def trim_sense(offsets, low=0, high=127):
    """Signed trim sense: offset(high) - offset(low), from a {code: offset} mapping or a
    128-value table.  Positive when the offset rises with the code, as fr_cal expects."""
    try:
        a, b = float(offsets[low]), float(offsets[high])
    except (KeyError, IndexError, TypeError, ValueError):
        raise MeasError(f"trim sense needs the offsets at codes {low} and {high}")
    if not (np.isfinite(a) and np.isfinite(b)):
        raise MeasError(f"trim sense: offsets at codes {low} and {high} are not finite")
    return b - a


def rising_edges(t, v, level):
    """Times at which v crosses level going up, by linear interpolation."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    k = np.nonzero((v[:-1] < level) & (v[1:] >= level))[0]
    return t[k] + (level - v[k]) / (v[k + 1] - v[k]) * (t[k + 1] - t[k])


def decision_errors(t, strobe, vin, q, qb, vdd, band, t_resolve):
    """Strobes of one comparator whose decision is wrong or unresolved.

    At each rising edge of strobe (through vdd/2) the comparator must latch q = 1 for
    vin > 0 and q = 0 for vin < 0; vin is its differential input at the edge.  A decision
    with |vin| > band that disagrees with the sign of vin is wrong; q and qb that are not
    opposite logic levels (within 10 % of a rail) t_resolve after the edge are unresolved,
    and a decision that q leaves (q crossing vdd/2) later than t_resolve after its strobe
    and earlier than t_resolve before the next one is lost; q may move as the next
    strobe starts to rise, before it reaches vdd/2.
    Returns (count, [(time, vin, q) of each bad strobe])."""
    edges = rising_edges(t, strobe, vdd / 2)
    if edges.size == 0:
        raise MeasError("no strobe edge in the record")
    edges = edges[edges + t_resolve <= t[-1]]
    v_at = sample_at(t, vin, edges)
    q_at = sample_at(t, q, edges + t_resolve)
    qb_at = sample_at(t, qb, edges + t_resolve)
    hi, lo = 0.9 * vdd, 0.1 * vdd
    t = np.asarray(t, dtype=float)
    above = np.asarray(q, dtype=float) > vdd / 2
    flips = t[1:][above[1:] != above[:-1]]
    ends = np.append(edges[1:] - t_resolve, np.inf)
    bad = []
    for te, end, vi, qa, qba in zip(edges, ends, v_at, q_at, qb_at):
        resolved = (qa > hi and qba < lo) or (qa < lo and qba > hi)
        wrong = (vi > band and qa < vdd / 2) or (vi < -band and qa > vdd / 2)
        lost = np.any((flips > te + t_resolve) & (flips < end))
        if wrong or not resolved or lost:
            bad.append((float(te), float(vi), float(qa)))
    return len(bad), bad


def mid_level_time(t, v, vdd, min_dur):
    """Total time that v spends between 10 % and 90 % of vdd in episodes longer than
    min_dur; shorter ones are switching edges."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.size < 2:
        raise MeasError("a mid-level time needs at least two points")
    mid = (v > 0.1 * vdd) & (v < 0.9 * vdd)
    total = 0.0
    k = 0
    while k < t.size:
        if not mid[k]:
            k += 1
            continue
        j = k
        while j + 1 < t.size and mid[j + 1]:
            j += 1
        dur = t[min(j + 1, t.size - 1)] - t[max(k - 1, 0)]
        if dur > min_dur:
            total += dur
        k = j + 1
    return float(total)


def edge_delays(t, v, vdd, t_falls, falling=False):
    """Delay of v's first rising edge (falling edge with falling=True) through vdd/2 after
    each CLK fall in t_falls, taken within the half period that follows it; a half period
    with no edge fails."""
    v = np.asarray(v, dtype=float)
    edges = rising_edges(t, -v, -vdd / 2) if falling else rising_edges(t, v, vdd / 2)
    out = []
    for tf in t_falls:
        inside = edges[(edges > tf) & (edges < tf + HALF_PERIOD)]
        if inside.size == 0:
            raise MeasError(f"no rising edge in the half period after {tf:.4e} s")
        out.append(float(inside[0] - tf))
    return np.array(out)


def edges_outside(delays, window, margin=0.0):
    """Count of delays that fall outside [window[0] + margin, window[1] - margin]."""
    d = np.asarray(delays, dtype=float)
    if d.size == 0:
        raise MeasError("no edges to check")
    lo, hi = window[0] + margin, window[1] - margin
    if not lo < hi:
        raise MeasError(f"empty window {window} with margin {margin}")
    return int(np.sum((d < lo) | (d > hi)))


RUSAGE_KEYS = {"Transient iterations": "iterations", "Transient timepoints": "points",
               "Accepted timepoints": "accepted", "Rejected timepoints": "rejected",
               "Transient analysis time": "tran_s", "Transient load time": "load_s"}


def rusage(text):
    """The transient's counts and times from ngspice's `rusage all` in a log: iterations,
    points, accepted, rejected, tran_s and load_s.  Each key must be printed once."""
    out = {}
    for line in text.splitlines():
        m = re.match(r"\s*([A-Za-z ]+?)\s*=\s*(\S+)\s*$", line)
        if not m or m.group(1) not in RUSAGE_KEYS:
            continue
        key = RUSAGE_KEYS[m.group(1)]
        if key in out:
            raise MeasError(f"rusage: {m.group(1)} printed twice")
        try:
            out[key] = float(m.group(2))
        except ValueError:
            raise MeasError(f"rusage: unparsed line: {line.strip()}")
    missing = [k for k in RUSAGE_KEYS if RUSAGE_KEYS[k] not in out]
    if missing:
        raise MeasError(f"rusage: {', '.join(missing)} missing from the log")
    if out["iterations"] <= 0 or out["tran_s"] <= 0:
        raise MeasError("rusage: no transient iterations")
    return out


def mosfet_count(text, top):
    """MOSFETs under subcircuit top, flattened, in netlist text (continuation lines
    joined): instances of the kit's nfet and pfet subcircuits and M elements."""
    lines = []
    for raw in text.splitlines():
        s = raw.strip()
        if s.startswith("+") and lines:
            lines[-1] += " " + s[1:]
        elif s and not s.startswith("*"):
            lines.append(s.split("$")[0])
    subckts, current = {}, None
    for line in lines:
        w = line.lower().split()
        if w[0] == ".subckt":
            current = subckts.setdefault(w[1], [])
        elif w[0] == ".ends":
            current = None
        elif current is not None and w[0][0] in "xm":
            names = [x for x in w[1:] if "=" not in x]
            if not names:
                raise MeasError(f"unparsed instance: {line[:80]}")
            current.append((w[0][0], names[-1]))
    if top.lower() not in subckts:
        raise MeasError(f"subcircuit {top} not found")

    def count(name, depth=0):
        if depth > 20:
            raise MeasError(f"subcircuit {name} nests too deep")
        n = 0
        for kind, model in subckts[name]:
            if kind == "m" or re.match(r"sky130_fd_pr__[np]fet", model):
                n += 1
            elif model in subckts:
                n += count(model, depth + 1)
        return n
    return count(top.lower())
