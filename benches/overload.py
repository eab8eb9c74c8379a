#!/usr/bin/env python3
"""overload: recovery from an input far past full scale, transistors and model"""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "model"))
import fanrise_meas as fm  # noqa: E402
import fanrise_deck as fd  # noqa: E402
import fanrise_model as model  # noqa: E402
import conversion as cv  # noqa: E402

# +0.2 V, then three times full scale (1.2 V differential) for 50 cycles, then +0.2 V again
VIN_NORMAL = 0.2
VIN_OVER = 1.2
N_BEFORE = 30
N_OVER = 50
N_AFTER = int(os.environ.get("FANRISE_OVERLOAD_AFTER", "120"))
TAIL = 60                   # the run's last cycles: the mean code's window
# the normal pattern: after the start-up and before the step, and the run's last cycles
NORMAL_BEFORE = (10, N_BEFORE)
# the band about the normal peaks: a DC input's pattern wanders, and at 1.25 times its
# peaks one late excursion of v2 read as 49 cycles where the states had settled in 14
MARGIN = 1.5
SAVED = ["v(qh)", "v(ql)", "v(xfr.v1p)", "v(xfr.v1n)", "v(xfr.v2p)", "v(xfr.v2n)",
         "v(xfr.pc)", "v(xfr.shp)", "v(xfr.shn)", "v(xfr.slp)", "v(xfr.sln)",
         "v(xfr.qhb)", "v(xfr.qlb)", "v(xfr.pdac1)", "v(xfr.pdac2)"]


def stimulus():
    """The input, one value a cycle, and its steps as (cycle, vin)."""
    back = N_BEFORE + N_OVER
    vin = np.full(back + N_AFTER, VIN_NORMAL)
    vin[N_BEFORE:back] = VIN_OVER
    return vin, [(N_BEFORE, VIN_OVER), (back, VIN_NORMAL)]


def figures(kind, y, v1, v2, back):
    """(name, value) pairs of one run: recovery cycles, normal peaks, the overload's peaks
    and the mean code's error over the last TAIL cycles."""
    n = len(v1)
    cycles, peak1, peak2 = fm.recovery_cycles(v1, v2, [NORMAL_BEFORE, (n - TAIL, n)], back,
                                              margin=MARGIN)
    over = slice(N_BEFORE, back)
    return [(f"{kind}_recovery_cycles", cycles),
            (f"{kind}_recovery_us", cycles * fd.T * 1e6),
            (f"{kind}_v1_normal_peak", peak1), (f"{kind}_v2_normal_peak", peak2),
            (f"{kind}_v1_overload_peak", float(np.max(np.abs(v1[over])))),
            (f"{kind}_v2_overload_peak", float(np.max(np.abs(v2[over])))),
            (f"{kind}_error_after_pct", fm.mean_error_pct(y[-TAIL:], VIN_NORMAL))]


def main():
    try:
        p = cv.bench_parameters(VIN_NORMAL)
        work = fm.env("SIGNOFF_DIR")
        if N_AFTER < 2 * TAIL:
            # the normal stretch at the end must not hold the recovery itself
            raise fm.MeasError(f"FANRISE_OVERLOAD_AFTER must be at least {2 * TAIL} cycles")
        vin, steps = stimulus()
        cycles, back = vin.size, N_BEFORE + N_OVER

        # transistors: the conversion bench's deck, windows and checks
        times, breakpoints = cv.event_breakpoints(work, p)
        print(f"overload: {cycles} cycles, log in {work}/overload.log", file=sys.stderr)
        cv.simulate(work, "overload", cv.deck(p, cycles, breakpoints=breakpoints, saved=SAVED,
                                              out="overload.txt", steps=steps))
        data = fm.read_wrdata(os.path.join(work, "overload.txt"))
        outside, _ = cv.window_check(cv.event_delays(data, p["vdd"], cycles), times)
        if outside:
            raise fm.MeasError(f"{outside} strobe or DAC edges outside their windows")
        t = fm.column(data, "time")
        t_read = [(cv.N_RESET + 1 + n) * fd.T for n in range(cycles)]
        y, _ = fm.codes(fm.sample_at(t, fm.column(data, "v(qh)"), t_read),
                        fm.sample_at(t, fm.column(data, "v(ql)"), t_read), p["vdd"])
        # v1 and v2 at the end of each p1 (the model's states before its cycle), in units
        t_p1 = [(cv.N_RESET + n + 0.5) * fd.T - 30e-9 for n in range(cycles)]
        v = {k: (fm.sample_at(t, fm.column(data, f"v(xfr.{k}p)"), t_p1)
                 - fm.sample_at(t, fm.column(data, f"v(xfr.{k}n)"), t_p1)) / model.UNIT_V
             for k in ("v1", "v2")}
        figs = figures("transistor", y, v["v1"], v["v2"], back)
        figs.append(("decision_errors", cv.decision_check(data, p["vdd"], "overload")))
        np.savetxt(os.path.join(work, "transistor_states.txt"),
                   np.column_stack((vin, y, v["v1"], v["v2"])), fmt="%.6e",
                   header="vin_v y v1_units v2_units, one row a cycle (end of p1)")

        # the model on the same stimulus, from block simulations at this corner
        params = model.block_parameters(dict(p, dir=work))
        rec = model.run_record(params, os.path.join(work, "model"), vin, name="overload")
        figs += figures("model", rec["y"], rec["v1"], rec["v2"], back)
        np.savetxt(os.path.join(work, "model_states.txt"),
                   np.column_stack((vin, rec["y"], rec["v1"], rec["v2"])), fmt="%.6e",
                   header="vin_v y v1_units v2_units, one row a cycle (before the cycle)")
    except fm.MeasError as e:
        print(f"overload: FAILED: {e}", file=sys.stderr)
        return 1
    for name, val in figs:
        print(f"{name} = {val:.6g}" if isinstance(val, float) else f"{name} = {val}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
