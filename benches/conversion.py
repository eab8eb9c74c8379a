#!/usr/bin/env python3
"""conversion: the whole modulator on transistors"""
import os
import subprocess
import sys
import time

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "model"))
import fanrise_meas as fm  # noqa: E402
import numpy as np  # noqa: E402
import fanrise_deck as fd  # noqa: E402
import fanrise_model as model  # noqa: E402

T = fd.T                # clock period, 128 kHz
N_RESET = 2             # whole clock periods with EN low before EN rises
T_EN = (N_RESET + 0.25) * T   # EN rises in CLK's high half
TOL_CM = 0.020          # the CM rows' band
# Comparator checks: benches/cmp.sp decides +-1 mV about the threshold at every corner
# and resolves within 2.5 ns at ss_cold; the band and the resolve time leave room for
# the kickback of the other comparator and the slower pins.
DEC_BAND = 2e-3
DEC_RESOLVE = 20e-9
MID_MIN = 5e-9          # longer than a QH / QL switching edge
SAVED = ["v(qh)", "v(ql)", "v(vdd)", "i(VVDD)", "i(VVREFP)", "v(xfr.v1p)", "v(xfr.v1n)",
         "v(xfr.v2p)", "v(xfr.v2n)", "v(xfr.pc)", "v(xfr.shp)", "v(xfr.shn)", "v(xfr.slp)",
         "v(xfr.sln)", "v(xfr.qhb)", "v(xfr.qlb)", "v(xfr.pdac1)", "v(xfr.pdac2)"]
EVENTS = ["v(xfr.pc)", "v(xfr.pdac1)", "v(xfr.pdac2)"]

# Breakpoints where the events are: a short run with the first release's comb finds pc,
# pdac1 and pdac2 at the run's own corner; the long run then forces steps only in windows
# about them and after the CLK edges, and fails if an edge leaves its window.
N_EVENT_CYCLES = 2
EVENT_SPREAD_MAX = 1e-9     # the short run's cycles agree within this
WINDOW_STEP = float(os.environ.get("FANRISE_WINDOW_STEP_NS", "6")) * 1e-9
EDGE_STEP = float(os.environ.get("FANRISE_EDGE_STEP_NS", "4")) * 1e-9

# The transient's solver settings: KLU for speed, device bypass off (bypass=1 skipped
# device loads on the floating SC nodes and moved the loop off its charge balance;
# Design failures, whole modulator 10); decisions are kept right by the breakpoints of
# fanrise_deck.strobe_breakpoints (R3.1, R3.4).  KLU needs gmin stepping for the EN-low
# operating point, so op_direct comes from a separate operating point with the default
# solver.
TRAN_OPTIONS = "klu bypass=0"


def input_lines(vcm, vin, steps=None):
    """The differential input through 10 kohm a pin: DC at vin, or with steps, a list of
    (cycle, vin), a PWL that moves to each vin over 20 ns a quarter period before that
    cycle's p1 starts (in the p2 before it, while the input switches are open)."""
    if not steps:
        return ["* the input: DC, differential, through 10 kohm a pin",
                f"VINP inph 0 DC {vcm + vin / 2}", "RINP inph inp 10k",
                f"VINN innh 0 DC {vcm - vin / 2}", "RINN innh inn 10k"]
    points = [(0.0, vin)]
    for cycle, level in steps:
        t = (N_RESET + cycle - 0.25) * T
        if not t > points[-1][0] + 20e-9:
            raise fm.MeasError("input steps must come in order, after the reset")
        points += [(t, points[-1][1]), (t + 20e-9, level)]
    pwl = {sign: " ".join(f"{t:.7e} {vcm + sign * v / 2:.6f}" for t, v in points)
           for sign in (1, -1)}
    return ["* the input: steps at the given cycles, differential, through 10 kohm a pin",
            f"VINP inph 0 PWL({pwl[1]})", "RINP inph inp 10k",
            f"VINN innh 0 PWL({pwl[-1]})", "RINN innh inn 10k"]


def deck(p, cycles, analysis="tran", breakpoints=None, saved=None, out="conv.txt",
         steps=None):
    """The ngspice deck for parameters p (dict of floats and paths): the transient with
    the given breakpoint lines, or with analysis "op" the EN-low operating point alone with
    the default solver; steps as in input_lines."""
    saved = (saved or SAVED) + [f"v({p['tail_node']})"]
    vcm, vin = p["vcm"], p["vin"]
    t_stop = (N_RESET + 1 + cycles) * T + 20e-9
    lines = [
        f"* fanrise conversion bench, {p['corner']}, vin = {vin} V",
        f".include {p['header']}",
        f".include {p['netlist']}",
        f".include {p['root']}/spice/fanrise.spice",
    ]
    lines += fd.host_sources(p, T_EN, cal=False, trim_code=64)
    lines += input_lines(vcm, vin, steps)
    lines += [
        "* the host's pins on QH and QL",
        "CQH qh 0 100f",
        "CQL ql 0 100f",
        "XFR inp inn vcm vrefp vrefn ibias clk en cal t6 t5 t4 t3 t2 t1 t0 qh ql vdd 0 fanrise",
        f".save {' '.join(saved)}",
    ]
    if analysis == "op":
        return "\n".join(lines + [".control", "op", "quit", ".endc", ".end"]) + "\n"
    lines += breakpoints
    lines += fd.tran_head(t_stop, TRAN_OPTIONS)
    lines += [
        "run",
        "rusage all",
        f"wrdata {out} {' '.join(saved)}",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def measure(data, p, cycles):
    """Figures from the wrdata columns; returns an ordered list of (name, value)."""
    t = fm.column(data, "time")
    vdd = p["vdd"]
    k = list(range(cycles))
    # y[n] is read at the rising edge of CLK that ends cycle n's p2
    t_read = [(N_RESET + 1 + n) * T for n in k]
    y, both = fm.codes(fm.sample_at(t, fm.column(data, "v(qh)"), t_read),
                       fm.sample_at(t, fm.column(data, "v(ql)"), t_read), vdd)
    figs = [("error_pct", fm.mean_error_pct(y, p["vin"])),
            ("mean_code", float(y.mean())),
            ("invalid_codes", both)]
    t0 = T_EN
    t1 = t_read[-1]
    figs.append(("power_uw", 1e6 * fm.mean_power(
        t, fm.column(data, "v(vdd)"), fm.column(data, "i(VVDD)"), t0, t1)))
    # CM at the end of each phase: p1 ends at (n + N_RESET + 0.5) T, p2 at (n + N_RESET + 1) T
    t_cm = []
    for n in k:
        t_cm += [(N_RESET + n + 0.5) * T - 30e-9, (N_RESET + n + 1) * T - 30e-9]
    cm_samples, settle = {}, {}
    for name, a, b in (("cm1", "v(xfr.v1p)", "v(xfr.v1n)"), ("cm2", "v(xfr.v2p)", "v(xfr.v2n)")):
        cm = (fm.sample_at(t, fm.column(data, a), t_cm) + fm.sample_at(t, fm.column(data, b), t_cm)) / 2
        # two samples a cycle: index // 2 is the cycle
        cm_samples[name] = cm
        settle[name] = (fm.settle_cycles(cm, p["vcm"], TOL_CM) + 1) // 2
        figs.append((f"{name}_settle_cycles", settle[name]))
    # OTA1 tail Vsd in the first p2 (cycle 0's p2 is [N_RESET + 0.5, N_RESET + 1] T)
    tp2 = [(N_RESET + 0.5) * T + 100e-9 + j * 50e-9 for j in range(60)]
    vtail = fm.sample_at(t, fm.column(data, f"v({p['tail_node']})"), tp2)
    vddn = fm.sample_at(t, fm.column(data, "v(vdd)"), tp2)
    figs.append(("ota1_tail_vsd_mv", 1e3 * float(np.min(vddn - vtail))))
    # OTA1's largest output excursion from vcm during p2, over all cycles
    v1p, v1n = fm.column(data, "v(xfr.v1p)"), fm.column(data, "v(xfr.v1n)")
    exc = 0.0
    for n in k:
        a = (N_RESET + n + 0.5) * T + 20e-9
        b = (N_RESET + n + 1) * T - 20e-9
        m = (t >= a) & (t <= b)
        if np.any(m):
            exc = max(exc, float(np.max(np.abs(np.concatenate((v1p[m], v1n[m])) - p["vcm"]))))
    figs.append(("ota1_exc_p2_mv", 1e3 * exc))
    # swings after EN (R3.2): each integrator's differential peak over the whole run, each
    # side's extremes at the ends of the phases (settled, as the OTA's linear range is
    # measured) and the largest CM deviation once its CM has settled
    run = t >= t0 + T
    for name, a, b in (("v1", "v(xfr.v1p)", "v(xfr.v1n)"), ("v2", "v(xfr.v2p)", "v(xfr.v2n)")):
        vp, vn = fm.column(data, a), fm.column(data, b)
        ends = np.concatenate((fm.sample_at(t, vp, t_cm), fm.sample_at(t, vn, t_cm)))
        figs += [(f"{name}_diff_max_mv", 1e3 * float(np.max(np.abs(vp[run] - vn[run])))),
                 (f"{name}_side_min_v", float(ends.min())),
                 (f"{name}_side_max_v", float(ends.max()))]
    for name, cm in cm_samples.items():
        settled = cm[2 * settle[name]:]
        dev = float(np.max(np.abs(settled - p["vcm"]))) if settled.size else float("nan")
        figs.append((f"{name}_dev_max_mv", 1e3 * dev))
    # the first 10 cycles: y and the integrator outputs at the end of p1 (DR6)
    t_p1 = [(N_RESET + n + 0.5) * T - 30e-9 for n in range(min(10, cycles))]
    v1 = fm.sample_at(t, v1p, t_p1) - fm.sample_at(t, v1n, t_p1)
    v2 = (fm.sample_at(t, fm.column(data, "v(xfr.v2p)"), t_p1)
          - fm.sample_at(t, fm.column(data, "v(xfr.v2n)"), t_p1))
    for n in range(len(t_p1)):
        figs += [(f"y_cycle_{n}", int(y[n])), (f"v1_cycle_{n}_mv", 1e3 * v1[n]),
                 (f"v2_cycle_{n}_mv", 1e3 * v2[n])]
    # comparator decisions against their inputs at each strobe (R3.1): H reads shn - shp,
    # L reads slp - sln; and the time that QH or QL spend between logic levels
    figs.append(("decision_errors", decision_check(data, vdd, "conversion")))
    figs.append(("latch_mid_ns", 1e9 * sum(
        fm.mid_level_time(t, fm.column(data, q), vdd, MID_MIN) for q in ("v(qh)", "v(ql)"))))
    # reference charge per cycle from VREFP (source current is negative when delivering)
    m = (t >= t0) & (t <= t1)
    q = float(np.trapezoid(-fm.column(data, "i(VVREFP)")[m], t[m]))
    figs.append(("ref_charge_pc", 1e12 * q / cycles))
    return figs



def decision_check(data, vdd, bench):
    """Strobes of both comparators whose decision disagrees with the input beyond
    DEC_BAND, has not resolved DEC_RESOLVE after the strobe or is lost (R3.1): H reads
    shn - shp, L reads slp - sln. Prints each bad strobe; returns their count."""
    t = fm.column(data, "time")
    pc = fm.column(data, "v(xfr.pc)")
    n_bad = 0
    for q, qb, a, b in (("v(qh)", "v(xfr.qhb)", "v(xfr.shn)", "v(xfr.shp)"),
                        ("v(ql)", "v(xfr.qlb)", "v(xfr.slp)", "v(xfr.sln)")):
        vin = fm.column(data, a) - fm.column(data, b)
        n, bad = fm.decision_errors(t, pc, vin, fm.column(data, q), fm.column(data, qb),
                                    vdd, DEC_BAND, DEC_RESOLVE)
        n_bad += n
        for te, vi, qa in bad:
            print(f"{bench}: {q} at {te * 1e6:.4f} us: input {vi * 1e3:+.2f} mV, "
                  f"latched {qa:.2f} V", file=sys.stderr)
    return n_bad


def bench_parameters(vin):
    """The bench's parameters from signoff's environment, with the input vin (V)."""
    return {
        "corner": fm.env("SIGNOFF_CORNER"),
        "header": fm.env("SIGNOFF_HEADER"),
        "netlist": fm.env("SIGNOFF_NETLIST"),
        "vdd": float(fm.env("SIGNOFF_VDD")),
        "vcm": float(fm.env("SIGNOFF_VCM")),
        "vrefp": float(fm.env("SIGNOFF_VREFP")),
        "vrefn": float(fm.env("SIGNOFF_VREFN")),
        "ibias": float(fm.env("SIGNOFF_IBIAS")),
        "vin": vin,
        "root": os.path.dirname(os.path.dirname(os.path.abspath(__file__))),
        "tail_node": "xfr.xota1.tail",
    }


def event_breakpoints(work, p):
    """The short run at p's corner that finds pc, pdac1 and pdac2: (their times, the
    breakpoint lines of the windows about them)."""
    simulate(work, "events", deck(p, N_EVENT_CYCLES, breakpoints=fd.strobe_breakpoints(),
                                  saved=EVENTS, out="events.txt"))
    times = event_times(event_delays(fm.read_wrdata(os.path.join(work, "events.txt")),
                                     p["vdd"], N_EVENT_CYCLES))
    try:
        return times, fd.breakpoint_source(fd.event_windows(*times), WINDOW_STEP, EDGE_STEP)
    except ValueError as e:
        raise fm.MeasError(str(e))


def cycle_falls(cycles):
    """Times of the CLK falls that start cycle n's p2, n = 0 .. cycles - 1."""
    return [(N_RESET + n + 0.5) * T for n in range(cycles)]


def event_delays(data, vdd, cycles):
    """{pc, pdac1, pdac2, pc_fall: array of delays after each cycle's CLK fall}; pc_fall
    is pc's falling edge, which comes as pdac1 rises."""
    t = fm.column(data, "time")
    out = {name[6:-1]: fm.edge_delays(t, fm.column(data, name), vdd, cycle_falls(cycles))
           for name in EVENTS}
    out["pc_fall"] = fm.edge_delays(t, fm.column(data, "v(xfr.pc)"), vdd,
                                    cycle_falls(cycles), falling=True)
    return out


def event_times(delays):
    """(pc, pdac1, pdac2) from the short run, each the mean of its cycles, which must
    agree within EVENT_SPREAD_MAX."""
    out = []
    for name in ("pc", "pdac1", "pdac2"):
        d = delays[name]
        if np.ptp(d) > EVENT_SPREAD_MAX:
            raise fm.MeasError(f"{name} moved {np.ptp(d) * 1e9:.2f} ns between the short "
                               "run's cycles")
        out.append(float(np.mean(d)))
    return tuple(out)


def window_check(delays, times):
    """Edges outside their windows ([pc - 45, pc + 25] ns for pc's rise, [pdac1 - 25,
    pdac2 + 25] ns for pdac1, pdac2 and pc's fall) over every cycle, and the largest drift
    of a rising edge from the short run's time, s."""
    pc, pdac1, pdac2 = times
    dac = (pdac1 - 25e-9, pdac2 + 25e-9)
    windows = {"pc": (pc - 45e-9, pc + 25e-9), "pdac1": dac, "pdac2": dac, "pc_fall": dac}
    outside = sum(fm.edges_outside(delays[k], windows[k]) for k in windows)
    drift = max(float(np.max(np.abs(delays[k] - v)))
                for k, v in zip(("pc", "pdac1", "pdac2"), times))
    return outside, drift


def model_agree_pct(mean_model, mean_transistors):
    """Model against transistors on the mean code, in % of span (a code unit is the whole
    span, 0.8 V)."""
    for value in (mean_model, mean_transistors):
        if not (np.isfinite(value) and -1.0 <= value <= 1.0):
            raise fm.MeasError(f"mean code {value} outside -1 .. +1")
    return 100.0 * abs(mean_model - mean_transistors)


def simulate(work, name, text):
    """Runs the deck text as name.sp in work; returns its log, or raises on a failure."""
    with open(os.path.join(work, f"{name}.sp"), "w") as f:
        f.write(text)
    r = subprocess.run(["ngspice", "-b", "-o", f"{name}.log", f"{name}.sp"],
                       cwd=work, stdin=subprocess.DEVNULL, capture_output=True, text=True)
    path = os.path.join(work, f"{name}.log")
    log = open(path).read() if os.path.exists(path) else ""
    if r.returncode != 0:
        raise fm.MeasError(f"{name}: ngspice exited {r.returncode}")
    fm.check_sim_log(log)
    return log


def main():
    try:
        cycles = int(os.environ.get("FANRISE_CYCLES", "300"))
        if cycles < 10:
            raise fm.MeasError("FANRISE_CYCLES must be at least 10")
        p = bench_parameters(float(fm.env("SIGNOFF_VIN")))
        work = fm.env("SIGNOFF_DIR")
        log = simulate(work, "conversion_op", deck(p, cycles, "op"))
        op_direct = fm.op_direct(log)

        # find the strobe and DAC edges at this corner
        print("conversion: short run for the event times", file=sys.stderr)
        times, breakpoints = event_breakpoints(work, p)

        print(f"conversion: {cycles} cycles, log in {work}/conversion.log", file=sys.stderr)
        wall = time.time()
        log = simulate(work, "conversion", deck(p, cycles, breakpoints=breakpoints))
        wall = time.time() - wall
        fm.op_direct(log)  # KLU may step gmin here; a transient fallback still fails
        data = fm.read_wrdata(os.path.join(work, "conv.txt"))
        outside, drift = window_check(event_delays(data, p["vdd"], cycles), times)
        if outside:
            raise fm.MeasError(f"{outside} strobe or DAC edges outside their breakpoint "
                               "windows")
        figs = measure(data, p, cycles)
        figs.append(("op_direct", op_direct))
        periods = (N_RESET + 1 + cycles) + 20e-9 / T
        usage = fm.rusage(log)
        try:
            text = open(p["netlist"]).read() + open(
                os.path.join(p["root"], "spice", "fanrise.spice")).read()
        except OSError as e:
            raise fm.MeasError(f"netlist: {e}")
        figs += [("pc_ns", 1e9 * times[0]), ("pdac1_ns", 1e9 * times[1]),
                 ("pdac2_ns", 1e9 * times[2]), ("edges_outside_windows", outside),
                 ("edge_drift_ns", 1e9 * drift),
                 ("sec_per_cycle", wall / periods),
                 ("iterations_per_cycle", usage["iterations"] / periods),
                 ("points_per_cycle", usage["points"] / periods),
                 ("ms_per_iteration", 1e3 * usage["tran_s"] / usage["iterations"]),
                 ("load_share", usage["load_s"] / usage["tran_s"]),
                 ("mosfets", fm.mosfet_count(text, "fanrise"))]

        # the model on the same run, from block simulations at this corner
        params = model.block_parameters(dict(p, dir=work))
        y_model, _, _ = model.run_dc(params, os.path.join(work, "model"), p["vin"], cycles)
        mean_model = float(np.mean(y_model))
        mean_tr = dict(figs)["mean_code"]
        figs.append(("model_mean_code", mean_model))
        figs.append(("model_agree_pct", model_agree_pct(mean_model, mean_tr)))
    except fm.MeasError as e:
        print(f"conversion: FAILED: {e}", file=sys.stderr)
        return 1
    for name, val in figs:
        print(f"{name} = {val:.6g}" if isinstance(val, float) else f"{name} = {val}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
