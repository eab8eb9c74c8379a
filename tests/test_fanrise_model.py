"""Tests of model/fanrise_model.py and of the model itself (Icarus and Verilator)"""
import math
import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
CASES = os.path.join(HERE, "cases")
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "model"))
import fanrise_meas as fm  # noqa: E402
import fanrise_model as model  # noqa: E402


def read_params(path):
    params, table = {}, [None] * 128
    for line in open(path):
        name, value = line.split()
        if name.startswith("trim_offset_mv_"):
            table[int(name[len("trim_offset_mv_"):])] = float(value)
        else:
            params[name] = float(value)
    params["trim_offset_mv"] = table
    return params


NOMINAL = os.path.join(CASES, "model_nominal.params")


# ---------------------------------------------------------------- leak and coefficients
def test_integrator_step_known_values():
    # A = 1000, Cs 2, Cint 4, Cdac 2: D = 4 x 1.001 + 4/1000 = 4.008
    leak, w_in, w_other = model.integrator_step(2.0, 4.0, 2.0, 1000.0)
    assert leak == pytest.approx(4.004 / 4.008, rel=1e-12)
    assert w_in == pytest.approx(2 / 4.008, rel=1e-12)
    assert w_other == pytest.approx(2 / 4.008, rel=1e-12)
    # the leak is below one, and vanishes with the gain
    assert leak < 1
    leak, w_in, _ = model.integrator_step(2.0, 4.0, 2.0, 1e12)
    assert leak == pytest.approx(1.0, abs=1e-11)
    assert w_in == pytest.approx(0.5, abs=1e-11)
    # 1 - leak is (Cs + Cdac)/(Cint A) to first order: a factor of 2 in A halves it
    l1, _, _ = model.integrator_step(2.0, 4.0, 2.0, 1000.0)
    l2, _, _ = model.integrator_step(2.0, 4.0, 2.0, 2000.0)
    assert (1 - l1) / (1 - l2) == pytest.approx(2.0, rel=1e-3)


@pytest.mark.parametrize("args", [(0.0, 4.0, 2.0, 1e3), (2.0, 0.0, 2.0, 1e3),
                                  (2.0, 4.0, -1.0, 1e3), (2.0, 4.0, 2.0, 0.5)])
def test_integrator_step_bad_input_fails(args):
    with pytest.raises(fm.MeasError):
        model.integrator_step(*args)


def caps(cs=2e-12, cint=4e-12, cdac=2e-12, c2s=0.2e-12, cint2=0.4e-12):
    return {"cs_p": cs, "cs_n": cs, "cint_p": cint, "cint_n": cint, "cdac_p": cdac,
            "cdac_n": cdac, "c2s_p": c2s, "c2s_n": c2s, "cint2_p": cint2, "cint2_n": cint2}


def test_integrator_coefficients_sides_and_reference():
    gains = {"ota1_gain": 1e12, "ota2_gain": 1e12}
    out = model.integrator_coefficients(caps(), gains, 0.8)
    assert out["int1_gain_x"] == pytest.approx(0.5)
    assert out["int1_gain_y"] == pytest.approx(0.5)
    assert out["int2_gain"] == pytest.approx(0.5)
    # one side's Cs 2 % high moves the differential weight by 1 %
    c = caps()
    c["cs_p"] *= 1.02
    assert model.integrator_coefficients(c, gains, 0.8)["int1_gain_x"] == \
        pytest.approx(0.505, rel=1e-9)
    # the DAC's weight follows VREFP - VREFN
    assert model.integrator_coefficients(caps(), gains, 1.6)["int1_gain_y"] == \
        pytest.approx(1.0)


def test_sum_weights_nominal_and_one_side():
    units = {"cx": 2, "c1": 8, "c2": 8, "cth": 1}
    c = {f"{b}_{s}": 50e-15 * n for b, n in units.items() for s in ("p", "n")}
    assert model.sum_weights(c) == pytest.approx((4.0, 4.0, 0.5))
    # Cx of one side 10 % high (its side's total too): c1 falls by about 5 %
    c["cx_p"] *= 1.1
    c1, c2, cth = model.sum_weights(c)
    assert c1 == pytest.approx((8 / 19.2 + 8 / 19) / (2.2 / 19.2 + 2 / 19), rel=1e-9)
    assert c1 < 4.0 and c2 < 4.0


def test_clip_units_picks_the_nearer_end_in_both_orders():
    assert model.clip_units(0.45, 1.15, 0.8) == pytest.approx(0.875)
    assert model.clip_units(0.40, 1.10, 0.8) == pytest.approx(0.75)
    assert model.clip_units(0.50, 1.20, 0.8) == pytest.approx(0.75)
    with pytest.raises(fm.MeasError):
        model.clip_units(0.9, 1.2, 0.8)


def test_noise_sigma_puts_the_noise_in_band():
    # s^2 / OSR in band: 20 uV in band is 20 uV x sqrt(128) a sample, over 0.8 V a unit
    assert model.noise_sigma(20e-6) == pytest.approx(20e-6 * math.sqrt(128) / 0.8)
    assert model.noise_sigma(20e-6, osr=32) == pytest.approx(20e-6 * math.sqrt(32) / 0.8)
    with pytest.raises(fm.MeasError):
        model.noise_sigma(-1e-6)


# ---------------------------------------------------------------- thresholds from a ramp
def test_ramp_threshold_rising_and_falling():
    x = np.arange(10) * 0.01
    q = (x > 0.043).astype(int)
    assert model.ramp_threshold(x, q, True) == pytest.approx(0.045)
    assert model.ramp_threshold(x, 1 - q, False) == pytest.approx(0.045)
    # the wrong direction finds no threshold inside the ramp
    with pytest.raises(fm.MeasError):
        model.ramp_threshold(x, q, False)


def test_ramp_threshold_tolerates_one_misread():
    x = np.arange(20) * 0.01
    q = (x > 0.095).astype(int)
    q[3] = 1
    assert model.ramp_threshold(x, q, True) == pytest.approx(0.095)


@pytest.mark.parametrize("q", [[0] * 10, [1] * 10, [1, 0, 1, 0, 1, 0, 1, 0, 1, 0]])
def test_ramp_threshold_outside_or_erratic_fails(q):
    with pytest.raises(fm.MeasError):
        model.ramp_threshold(np.arange(10) * 0.01, q, True)


def test_ramp_threshold_garbled_ramp_fails():
    with pytest.raises(fm.MeasError):
        model.ramp_threshold([0.0, 0.02, 0.01, 0.03, 0.04], [0, 0, 1, 1, 1], True)
    with pytest.raises(fm.MeasError):
        model.ramp_threshold([0.0, 0.01, 0.02, 0.03], [0, 0, 1], True)


# ---------------------------------------------------------------- the passes of the quantizer search
SUM_TOTALS = {f"xsum{level}:{g}": c for level in ("h", "l")
              for g, c in (("cx_p", 2e-13), ("cx_n", 2e-13), ("c1_p", 8e-13), ("c1_n", 8e-13),
                           ("c2_p", 8e-13), ("c2_n", 8e-13), ("cth_p", 1e-13),
                           ("cth_n", 1e-13))}


def ideal_comparators(th_h, th_l, calls):
    """A quantizer_pass stand-in: ideal comparators at th_h and th_l (V at x), read at
    the strobes of each ramp as the bench reads them, behind summations of gain 0.1 whose
    own thresholds are +-0.4 V (H reads 0.1 (x - 0.4), L -0.1 (x + 0.4))."""
    def run(p, text, work, centers, half_width, strobes, name):
        calls.append((centers, half_width, strobes))
        found, ramps = {}, {}
        for level, center, th in (("h", centers[0], th_h), ("l", centers[1], th_l)):
            k = np.arange(1, strobes)
            x = center - half_width + 2 * half_width * k / strobes
            q = (x > th) if level == "h" else (x < th)
            found[level] = model.ramp_threshold(x, q.astype(int), level == "h")
            ramps[level] = (x, 0.1 * (x - 0.4) if level == "h" else -0.1 * (x + 0.4))
        return found, dict(SUM_TOTALS), ramps
    return run


@pytest.mark.parametrize("th_h, th_l", [(0.4431, -0.4367), (0.3612, -0.4555),
                                        (0.4000, -0.4000)])
def test_quantizer_passes_find_known_thresholds(monkeypatch, th_h, th_l):
    calls = []
    monkeypatch.setattr(model, "quantizer_pass", ideal_comparators(th_h, th_l, calls))
    out = model.quantizer({}, "", "")
    assert len(calls) == len(model.RAMP_PASSES)
    # within the last pass's strobe spacing, each level with its own sign
    last = 2 * model.RAMP_PASSES[-1][0] / model.RAMP_PASSES[-1][1]
    assert last <= 0.5e-3
    assert abs(out["sum_h_th"] * model.UNIT_V - th_h) <= last / 2 + 1e-12
    assert abs(out["sum_l_th"] * model.UNIT_V - th_l) <= last / 2 + 1e-12
    assert out["sum_h_c1"] == pytest.approx(4.0) and out["sum_l_c2"] == pytest.approx(4.0)
    assert out["sum_h_cth_ratio"] == pytest.approx(0.5)
    # R4.11: the summations' own thresholds, +-0.4 V at x, and each comparator's offset
    assert out["sum_h_th_sum"] * model.UNIT_V == pytest.approx(0.4)
    assert out["sum_l_th_sum"] * model.UNIT_V == pytest.approx(-0.4)
    assert out["cmp_h_vos_mv"] == pytest.approx(100 * (th_h - 0.4), abs=0.1 * last * 1e3)
    assert out["cmp_l_vos_mv"] == pytest.approx(-100 * (th_l + 0.4), abs=0.1 * last * 1e3)


def test_quantizer_passes_overlap():
    # each window holds the half step of the pass before with 1.5 mV to spare
    for (hw0, n0), (hw1, n1) in zip(model.RAMP_PASSES, model.RAMP_PASSES[1:]):
        assert hw1 - 2 * hw1 / n1 >= hw0 / n0 + 1.5e-3


def moving_comparators(first, later, calls):
    """Ideal comparators whose thresholds are first in the first pass and later after it,
    as a comparator whose threshold moves with the strobes before it."""
    def run(p, text, work, centers, half_width, strobes, name):
        th = first if not calls else later
        return ideal_comparators(*th, calls)(p, text, work, centers, half_width, strobes,
                                              name)
    return run


def test_quantizer_widens_a_later_pass_that_misses(monkeypatch):
    # the first pass reads +-0.3997 V, the later ones +-0.4135 V, outside the second window
    calls = []
    monkeypatch.setattr(model, "quantizer_pass",
                        moving_comparators((0.3997, -0.3997), (0.4135, -0.4135), calls))
    out = model.quantizer({}, "", "")
    assert len(calls) > len(model.RAMP_PASSES)
    assert any(hw > model.RAMP_PASSES[1][0] for _, hw, _ in calls[1:])
    assert out["sum_l_th"] * model.UNIT_V == pytest.approx(-0.4135, abs=1e-3)
    assert out["sum_h_th"] * model.UNIT_V == pytest.approx(0.4135, abs=1e-3)


def test_quantizer_gives_up_after_the_retries(monkeypatch):
    monkeypatch.setattr(model, "quantizer_pass",
                        moving_comparators((0.4003, -0.3997), (0.4003, -0.4600), []))
    with pytest.raises(fm.MeasError):
        model.quantizer({}, "", "")


@pytest.mark.parametrize("th_h, th_l", [(0.62, -0.40), (0.40, -0.19)])
def test_quantizer_threshold_outside_the_first_ramp_fails(monkeypatch, th_h, th_l):
    monkeypatch.setattr(model, "quantizer_pass", ideal_comparators(th_h, th_l, []))
    with pytest.raises(fm.MeasError):
        model.quantizer({}, "", "")


# ---------------------------------------------------------------- sampling terms
def sampling_readings(offset_v, g1, g2, leak):
    v = [0.0]
    v.append(leak * v[-1] + offset_v)                # settling cycle at 0 V
    for x in (0.4, -0.4, 0.0):
        v.append(leak * v[-1] + offset_v + g1 * x + g2 * x * x)
    return v


def test_sampling_terms_recovers_gain_and_square_law():
    weight = 0.5
    steps = sampling_readings(1e-3, weight * 1.002, weight * 1.002 * 0.01, 0.9997)
    error, quad, asym = model.sampling_terms(steps, 0.9997, weight)
    assert error == pytest.approx(0.002, abs=1e-9)
    # 0.01 per volt is 0.008 per DAC unit; the ends differ by 2 x 0.01 x 0.4
    assert quad == pytest.approx(0.008, rel=1e-6)
    assert asym == pytest.approx(0.008, rel=1e-6)
    # a negative square law swaps the sign
    steps = sampling_readings(1e-3, weight, -weight * 0.01, 0.9997)
    assert model.sampling_terms(steps, 0.9997, weight)[1] == pytest.approx(-0.008, rel=1e-6)


def test_sampling_terms_bad_input_fails():
    with pytest.raises(fm.MeasError):
        model.sampling_terms([0.0, 0.0, 0.2, 0.0], 1.0, 0.5)
    with pytest.raises(fm.MeasError):
        model.sampling_terms(sampling_readings(0.0, -0.5, 0.0, 1.0), 1.0, 0.5)


# ---------------------------------------------------------------- simulator output
def test_figure_once():
    log = "x = 1\nota1_gain_mid_db = 70.5\nother = 2\n"
    assert model.figure(log, "ota1_gain_mid_db") == 70.5
    with pytest.raises(fm.MeasError):
        model.figure(log + "ota1_gain_mid_db = 71\n", "ota1_gain_mid_db")
    with pytest.raises(fm.MeasError):
        model.figure(log, "ota2_gain_mid_db")
    with pytest.raises(fm.MeasError):
        model.figure("ota1_gain_mid_db = 7o.5\n", "ota1_gain_mid_db")


def test_cap_totals_sums_groups():
    probes = [("cs_p", "c.x.a.c1"), ("cs_p", "c.x.b.c1"), ("cint_p", "c.x.c.c1")]
    log = ("capval cs_p c.x.a.c1 2.5e-13\ncapval cs_p c.x.b.c1 2.4e-13\n"
           "capval cint_p c.x.c.c1 4.0e-12\n")
    totals = model.cap_totals(log, probes)
    assert totals == {"cs_p": pytest.approx(4.9e-13), "cint_p": pytest.approx(4.0e-12)}
    with pytest.raises(fm.MeasError):
        model.cap_totals(log.replace("capval cint_p", "capvel cint_p"), probes)
    with pytest.raises(fm.MeasError):
        model.cap_totals(log.replace("2.4e-13", "2.4e-1x"), probes)
    with pytest.raises(fm.MeasError):
        model.cap_totals(log.replace("2.4e-13", "0"), probes)


def test_read_record_good():
    rec = model.read_record(os.path.join(CASES, "model_record_good.txt"), 3)
    assert list(rec["y"]) == [0, 1, -1]
    assert rec["v2"][2] == 0.0625
    assert list(rec["clip"]) == [0, 0, 1]


@pytest.mark.parametrize("name, rows", [("model_record_good.txt", 4),
                                        ("model_record_garbled.txt", 3),
                                        ("model_record_short.txt", 2),
                                        ("model_record_bad_code.txt", 3),
                                        ("no_such_record.txt", 3)])
def test_read_record_missing_or_garbled_fails(name, rows):
    with pytest.raises(fm.MeasError):
        model.read_record(os.path.join(CASES, name), rows)


def test_write_parameters_refuses_missing_and_nan(tmp_path):
    params = read_params(NOMINAL)
    path = str(tmp_path / "p.params")
    model.write_parameters(params, path)
    assert read_params(path) == params
    for broken in ({"noise_sigma": None}, {"int1_leak": float("nan")},
                   {"trim_offset_mv": params["trim_offset_mv"][:127]}):
        bad = dict(params)
        bad.update(broken)
        if broken.get("noise_sigma", 0) is None:
            del bad["noise_sigma"]
        with pytest.raises(fm.MeasError):
            model.write_parameters(bad, path)


# ---------------------------------------------------------------- the model in Icarus
SOURCES = [os.path.join(ROOT, "model", "fr_model.sv"),
           os.path.join(ROOT, "model", "fr_model_tb.sv")]


@pytest.fixture(scope="module")
def icarus(tmp_path_factory):
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog is not installed")
    work = tmp_path_factory.mktemp("icarus")
    vvp = str(work / "tb.vvp")
    subprocess.run(["iverilog", "-g2012", "-o", vvp] + SOURCES, check=True)
    return work, vvp


def run_icarus(icarus, params_path, vin, extra=()):
    work, vvp = icarus
    stimulus = str(work / "vin.txt")
    output = str(work / "out.txt")
    np.savetxt(stimulus, vin, fmt="%.12e")
    if os.path.exists(output):
        os.remove(output)
    r = subprocess.run(["vvp", "-n", vvp, f"+model_params={params_path}", "+model_seed=1",
                        f"+stimulus={stimulus}", f"+output={output}"] + list(extra),
                       capture_output=True, text=True)
    return r, output


def charge_balance(rec, x, offset, gain=0.5):
    """mean(y) from the first integrator's charge: with no leak, sum of
    gain (x + offset - y) over N cycles is v1[N] - v1[0]."""
    n = rec["y"].size
    v1_end = rec["v1"][-1] + gain * (x + offset - rec["y"][-1])
    return x + offset - (v1_end - rec["v1"][0]) / (gain * n)


@pytest.mark.parametrize("vin, trim", [(0.2, 64), (-0.3, 64), (0.0, 80), (0.38, 40)])
def test_icarus_mean_code_follows_input_and_offset(icarus, vin, trim):
    print(f"Icarus: {vin} V at trim {trim}")
    r, output = run_icarus(icarus, NOMINAL, np.full(300, vin), [f"+trim={trim}"])
    assert r.returncode == 0, r.stdout + r.stderr
    rec = model.read_record(output, 300)
    offset = 0.25e-3 * (trim - 64) / 0.8
    x = vin / 0.8
    assert rec["y"].mean() == pytest.approx(charge_balance(rec, x, offset), abs=1e-9)
    # within the 300-cycle bound of the plan: |v1| / (a1 N), v1 kept under 1 unit
    assert abs(rec["y"].mean() - x - offset) <= 1.0 / (0.5 * 300)
    assert rec["v1"][0] == 0 and rec["v2"][0] == 0


def test_icarus_calibration_shorts_the_input(icarus):
    r, output = run_icarus(icarus, NOMINAL, np.full(3000, 0.3), ["+cal=1", "+trim=104"])
    assert r.returncode == 0, r.stdout + r.stderr
    rec = model.read_record(output, 3000)
    # x = 0, the offset stays: +10 mV at code 104
    assert rec["y"].mean() * 0.8 == pytest.approx(10e-3, abs=0.8 / (0.5 * 3000))


@pytest.mark.parametrize("name", ["model_params_garbled.params", "model_params_missing.params",
                                  "no_such_file.params"])
def test_icarus_refuses_bad_parameters(icarus, name):
    r, output = run_icarus(icarus, os.path.join(CASES, name), np.full(10, 0.1))
    assert r.returncode != 0 or "FATAL" in r.stdout + r.stderr
    assert not os.path.exists(output) or os.path.getsize(output) == 0


# ---------------------------------------------------------------- Verilator, as the benches run it
def test_verilator_agrees_with_icarus(icarus, tmp_path):
    if shutil.which("verilator") is None:
        pytest.fail("verilator is not installed")
    params = read_params(NOMINAL)
    params["noise_sigma"] = 0.01
    params["sample_quad"] = 0.01
    noisy = str(tmp_path / "noisy.params")
    model.write_parameters(params, noisy)
    n = np.arange(2000)
    vin = 0.35 * np.sin(2 * np.pi * n / 500)
    print("Verilator build and run")
    y, v1, v2 = model.run_wave(params, str(tmp_path / "verilator"), vin)
    r, output = run_icarus(icarus, noisy, vin)
    assert r.returncode == 0, r.stdout + r.stderr
    rec = model.read_record(output, vin.size)
    assert np.array_equal(y, rec["y"])
    assert np.allclose(v1, rec["v1"], atol=1e-8) and np.allclose(v2, rec["v2"], atol=1e-8)
    # a DC run through the same executable
    y, v1, _ = model.run_dc(read_params(NOMINAL), str(tmp_path / "verilator"), 0.2, 300)
    assert abs(y.mean() - 0.25) <= 1.0 / (0.5 * 300)


def test_comparator_split_known():
    # a summation of gain 0.1034 whose own threshold is +0.4 V, and a comparator whose
    # offset is -9 mV: its decisions change at x = 0.4 - 0.009 / 0.1034
    x = np.linspace(0.2, 0.6, 21)
    g, th = 0.1034, 0.4
    vc = g * (x - th)
    x_th = th + (-0.009) / g
    gain, th_sum, vos = model.comparator_split(x, vc, x_th)
    assert gain == pytest.approx(g)
    assert th_sum == pytest.approx(0.4)
    assert vos == pytest.approx(-0.009)
    # the L side reads the other way: a negative gain, and a positive offset
    gain, th_sum, vos = model.comparator_split(-x, vc, -(th + 0.004 / g))
    assert gain == pytest.approx(-g)
    assert th_sum == pytest.approx(-0.4)
    assert vos == pytest.approx(0.004)


def test_comparator_split_rejects_bad_ramps():
    x = np.linspace(0.2, 0.6, 21)
    with pytest.raises(fm.MeasError):
        model.comparator_split(x, x[:-1], 0.4)
    with pytest.raises(fm.MeasError):
        model.comparator_split(np.full(21, 0.4), x, 0.4)      # no ramp
    with pytest.raises(fm.MeasError):
        model.comparator_split(x, np.zeros(21), 0.4)          # input does not follow x
    bad = x.copy()
    bad[3] = np.nan
    with pytest.raises(fm.MeasError):
        model.comparator_split(x, bad, 0.4)


def test_icarus_saturation_holds_then_recovers(icarus, tmp_path):
    # R4.10: int1 linear to 0.6 units, saturated at 1.0, holding 0.3 units past it.
    # At three times full scale (x = 1.5 units, y = +1) int1 gains 0.25 a cycle until its
    # charge state stops at 1.3; its output stops at 1.0. Back at x = 0.25, each cycle
    # takes 0.375 off the state, so the output leaves 1.0 only on the first cycle back
    # at 1.3 - 0.375 = 0.925.
    params = read_params(NOMINAL)
    params.update({"int1_clip": 0.6, "int1_sat": 1.0, "int1_hold": 0.3,
                   "int2_clip": 3.0, "int2_sat": 3.0, "int2_hold": 0.0,
                   "sum_h_c2": 0.0, "sum_l_c2": 0.0})
    path = str(tmp_path / "sat.params")
    model.write_parameters(params, path)
    vin = np.concatenate((np.full(20, 1.2), np.full(5, 0.2)))
    r, output = run_icarus(icarus, path, vin)
    assert r.returncode == 0, r.stdout + r.stderr
    rec = model.read_record(output, vin.size)
    assert np.all(rec["y"][:20] == 1)
    assert rec["v1"][6] == pytest.approx(1.0) and rec["v1"][19] == pytest.approx(1.0)
    assert rec["v1"][20] == pytest.approx(1.0)
    assert rec["v1"][21] == pytest.approx(0.925)
    assert rec["v1"][22] == pytest.approx(0.55)
    # the cycles that end past the linear range are counted: 0.75 after the third
    # cycle to 0.925 after the 21st
    assert "25 cycles, 19 clipped" in r.stdout, r.stdout
    # with no hold the output leaves at once: 1.0 - 0.375
    params["int1_hold"] = 0.0
    model.write_parameters(params, path)
    r, output = run_icarus(icarus, path, vin)
    rec = model.read_record(output, vin.size)
    assert rec["v1"][21] == pytest.approx(0.625)


def test_icarus_refuses_a_saturation_below_the_clip(icarus, tmp_path):
    params = read_params(NOMINAL)
    params["int2_sat"] = params["int2_clip"] - 0.1
    path = str(tmp_path / "low.params")
    model.write_parameters(params, path)
    r, output = run_icarus(icarus, path, np.full(10, 0.1))
    assert r.returncode != 0 or "FATAL" in r.stdout + r.stderr
