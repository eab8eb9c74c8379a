"""Deck pieces shared by the command benches (conversion, trim): the host around the IP.

Supplies and references come with a source resistance, IBIAS from a current source, and
CLK, EN, CAL and TRIM[6:0] as 2 ns edges through 1 kohm, as the specification's benches ask.
"""
import math

T = 7.8125e-6   # clock period, 128 kHz


def host_sources(p, t_en, cal, trim_code):
    """Lines for VDD, VCM, VREFP, VREFN, IBIAS, CLK, EN (rising at t_en), CAL (0 or 1)
    and the trim pins t6..t0 at trim_code; with trim_code None the pins' sources are left
    to the bench, and only their 1 kohm resistors are written."""
    vdd = p["vdd"]
    lines = [
        "* supplies and references from the host, each with a source resistance",
        f"VVDD vddh 0 DC {vdd}",
        "RVDD vddh vdd 1",
        f"VVCM vcmh 0 DC {p['vcm']}",
        "RVCM vcmh vcm 100",
        f"VVREFP vrefph 0 DC {p['vrefp']}",
        "RVREFP vrefph vrefp 100",
        f"VVREFN vrefnh 0 DC {p['vrefn']}",
        "RVREFN vrefnh vrefn 100",
        f"IIBIAS vdd ibias DC {p['ibias']}",
        "* clock, enable, calibration and trim: 2 ns edges through 1 kohm",
        f"VCLK clkh 0 PULSE(0 {vdd} 0 2n 2n {T / 2 - 2e-9:.6e} {T:.6e})",
        "RCLK clkh clk 1k",
        f"VEN enh 0 PWL(0 0 {t_en:.6e} 0 {t_en + 2e-9:.6e} {vdd})",
        "REN enh en 1k",
        f"VCAL calh 0 DC {vdd if cal else 0}",
        "RCAL calh cal 1k",
    ]
    for k in range(6, -1, -1):
        if trim_code is not None:
            lines.append(f"VT{k} t{k}h 0 DC {vdd if trim_code >> k & 1 else 0}")
        lines.append(f"RT{k} t{k}h t{k} 1k")
    return lines


def tran_head(t_stop, options=""):
    """Gear integration, a 100 ns maximum step, and the start of the control block.

    Gear: trapezoidal steps rang on the summation's floating top plates and flipped
    comparator decisions (Design failures, whole modulator)."""
    return [
        f".options method=gear {options}".rstrip(),
        f".tran 20n {t_stop:.6e} 0 100n",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=7",
    ]


def strobe_breakpoints():
    """The first release's breakpoint comb, for the short run that finds the events: every
    3 ns from 110 to 440 ns after CLK falls and every 2 ns over the 32 ns after each CLK
    edge (Design failures, whole modulator 6 and 9)."""
    return breakpoint_source([(110e-9, 440e-9)], 3e-9, 2e-9)


def event_windows(pc, pdac1, pdac2):
    """Breakpoint windows after CLK falls around the measured strobe and DAC edges:
    [pc - 45, pc + 25] ns (the pc ramp crosses its detector before pc rises) and
    [pdac1 - 25, pdac2 + 25] ns.  Overlapping windows merge."""
    if not 0 < pc < pdac1 < pdac2 < T / 2:
        raise ValueError(f"event times out of order: pc {pc}, pdac1 {pdac1}, pdac2 {pdac2}")
    windows = [(pc - 45e-9, pc + 25e-9), (pdac1 - 25e-9, pdac2 + 25e-9)]
    if windows[1][0] <= windows[0][1]:
        windows = [(windows[0][0], windows[1][1])]
    return windows


def breakpoint_source(windows, window_step, edge_step, edge_span=32e-9):
    """A source on a node of its own whose PWL corners, repeated every clock period, are
    breakpoints: every window_step over each window (times after CLK falls, the last at or just past its end) and every
    edge_step over edge_span after each CLK edge, where the phase chains switch.  A
    breakpoint cuts the time step, so the simulator cannot step over the strobe, park a
    held latch on its balance point or flip it while the DAC switches."""
    if window_step <= 0 or edge_step <= 0:
        raise ValueError("breakpoint spacing must be positive")
    times = {0.0, T}
    spans = [(start, stop, window_step, T / 2) for start, stop in windows]
    spans += [(0.0, edge_span, edge_step, 0.0), (0.0, edge_span, edge_step, T / 2)]
    for start, stop, spacing, base in spans:
        if not 0 <= start < stop < T / 2:
            raise ValueError(f"window {start} to {stop} s is outside a half period")
        n = int(math.ceil((stop - start) / spacing - 1e-9)) + 1
        times.update(base + start + k * spacing for k in range(n))
    pwl = " ".join(f"{t:.7e} 0" for t in sorted(times))
    return ["* breakpoints only: the source drives nothing but its own 1 Gohm load",
            f"VBRK brk 0 PWL({pwl}) r=0",
            "RBRK brk 0 1e9"]
