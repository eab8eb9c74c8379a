"""Tests of benches/noise.py: its pure computations and its refusal of bad input."""
import math
import os
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, 'benches'))

import noise  # noqa: E402

UNIT = 'sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03'

NETLIST = f"""* a small netlist with the nets the bench reads
.subckt fr_int2 a b
XCSP1 a b sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
.ends fr_int2
.subckt fr_int1 tpp bp sump outp cmfb
XCSP1 tpp bp {UNIT}
XCSP2 tpp bp {UNIT}
XCSN1 tpn bn {UNIT}
XCIP1 sump outp {UNIT}
XCIP2 sump outp
+ {UNIT}
XCCP1 cmfb outp {UNIT}
XNT1P tpp p1 vcmi VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15
.ends fr_int1
.subckt fr_dac tpp bp
XCDP1 tpp bp sky130_fd_pr__cap_mim_m3_1 w=21.21 l=21.21
.ends fr_dac
"""


# ---------------------------------------------------------------- netlist reading
def test_read_caps_counts_and_sizes():
    cs = noise.read_caps(NETLIST, 'fr_int1', 'tpp', 'bp')
    assert [c[0] for c in cs] == ['XCSP1', 'XCSP2']   # not XCSN1, not fr_int2's XCSP1
    assert all(c[1:] == (11.03, 11.03, 1.0) for c in cs)
    cint = noise.read_caps(NETLIST, 'fr_int1', 'sump', 'outp')   # continuation line joined
    assert len(cint) == 2
    cdac = noise.read_caps(NETLIST, 'fr_dac', 'tpp', 'bp')
    assert cdac == [('XCDP1', 21.21, 21.21, 1.0)]
    # plates swapped are another capacitor
    with pytest.raises(noise.NoiseBenchError):
        noise.read_caps(NETLIST, 'fr_int1', 'bp', 'tpp')


def test_read_caps_extracted_names():
    # an extracted netlist names its devices X0, X1, ... and keeps the nets
    text = (".subckt fr_int1 tpp bp sump outp\n"
            f"X0 VSS VSS {UNIT}\nX1 tpp bp {UNIT}\nX2 sump outp {UNIT}\n"
            f"X3 tpp bp {UNIT}\nX4 tpp p2 sump VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15\n"
            "C0 tpp bp 11f\n.ends fr_int1\n")
    assert [c[0] for c in noise.read_caps(text, 'fr_int1', 'tpp', 'bp')] == ['X1', 'X3']


def test_read_caps_missing_subckt_fails():
    text = NETLIST.replace('.subckt fr_dac', '.subckt fr_dac_old')
    with pytest.raises(noise.NoiseBenchError):
        noise.read_caps(text, 'fr_dac', 'tpp', 'bp')


def test_read_caps_missing_instances_fail():
    with pytest.raises(noise.NoiseBenchError):
        noise.read_caps(NETLIST, 'fr_dac', 'tpn', 'bn')


def test_read_caps_garbled_size_fails():
    text = NETLIST.replace('XCDP1 tpp bp sky130_fd_pr__cap_mim_m3_1 w=21.21',
                           'XCDP1 tpp bp sky130_fd_pr__cap_mim_m3_1 w=2x1')
    with pytest.raises(noise.NoiseBenchError):
        noise.read_caps(text, 'fr_dac', 'tpp', 'bp')


def test_read_caps_not_a_mim_fails():
    # a capacitor of another kind on the nets is not read as one
    text = NETLIST.replace('XCDP1 tpp bp sky130_fd_pr__cap_mim_m3_1', 'XCDP1 tpp bp cap_other')
    with pytest.raises(noise.NoiseBenchError):
        noise.read_caps(text, 'fr_dac', 'tpp', 'bp')


def test_mim_cap_unit_values():
    # 250 fF unit and 50 fF unit of doc/interfaces.md; a factor 2 or a missing
    # edge term would show
    assert noise.mim_cap(11.03, 11.03) == pytest.approx(249.98e-15, rel=1e-4)
    assert noise.mim_cap(4.85, 4.85) == pytest.approx(50.0e-15, rel=1e-4)
    cs = noise.read_caps(NETLIST, 'fr_int1', 'tpp', 'bp')
    assert noise.nominal_total(cs) == pytest.approx(2 * 249.98e-15, rel=1e-4)


# ---------------------------------------------------------------- arithmetic
def test_ktc_known_answer():
    # Fanrise architecture, Budgets: 4kT(Cs+Cdac)/(Cs^2 OSR) = 12.4 uVrms at 85 C, Cs = Cdac = 2 pF
    v = math.sqrt(noise.ktc_noise_v2(2e-12, 2e-12, 85.0)) * 1e6
    assert v == pytest.approx(12.42, rel=0.005)
    # Cdac = 0 halves the power; 27 C scales by 300/358
    v0 = math.sqrt(noise.ktc_noise_v2(2e-12, 0.0, 85.0)) * 1e6
    assert v0 == pytest.approx(12.42 / math.sqrt(2), rel=0.005)
    v27 = math.sqrt(noise.ktc_noise_v2(2e-12, 2e-12, 27.0)) * 1e6
    assert v27 == pytest.approx(12.42 * math.sqrt(300.15 / 358.15), rel=0.005)


def test_ktc_bad_inputs_fail():
    with pytest.raises(noise.NoiseBenchError):
        noise.ktc_noise_v2(0.0, 2e-12, 27.0)
    with pytest.raises(noise.NoiseBenchError):
        noise.ktc_noise_v2(2e-12, 2e-12, -300.0)


def log_grid(f1, f2, per_decade=20):
    n = int(round(math.log10(f2 / f1) * per_decade))
    return [f1 * 10 ** (k / per_decade) for k in range(n + 1)]


def test_integrate_white():
    f = log_grid(0.1, 1e4)
    d = [10e-9] * len(f)                      # 10 nV/rtHz
    v2 = noise.integrate_density(f, d, 0.5, 500.0)
    assert math.sqrt(v2) == pytest.approx(10e-9 * math.sqrt(499.5), rel=1e-6)


def test_integrate_one_over_f():
    f = log_grid(0.1, 1e4)
    k = (1e-6) ** 2                           # 1 uV/rtHz at 1 Hz, 1/f
    d = [math.sqrt(k / x) for x in f]
    v2 = noise.integrate_density(f, d, 0.5, 500.0)
    assert v2 == pytest.approx(k * math.log(1000.0), rel=1e-6)


def test_integrate_one_over_f_squared():
    f = log_grid(1.0, 1e6)
    d = [1e-6 / x for x in f]                 # density ~ 1/f, power ~ 1/f^2
    v2 = noise.integrate_density(f, d, 10.0, 1e5)
    assert v2 == pytest.approx(1e-12 * (1 / 10.0 - 1 / 1e5), rel=1e-6)


def test_integrate_band_not_covered_fails():
    f = log_grid(1.0, 1e3)
    with pytest.raises(noise.NoiseBenchError):
        noise.integrate_density(f, [1e-9] * len(f), 0.5, 500.0)
    with pytest.raises(noise.NoiseBenchError):
        noise.integrate_density(f, [1e-9] * len(f), 10.0, 5e3)


def test_integrate_garbled_fails():
    f = log_grid(0.1, 1e4)
    d = [1e-9] * len(f)
    d[5] = float('nan')
    with pytest.raises(noise.NoiseBenchError):
        noise.integrate_density(f, d, 0.5, 500.0)
    with pytest.raises(noise.NoiseBenchError):
        noise.integrate_density(list(reversed(f)), [1e-9] * len(f), 0.5, 500.0)
    with pytest.raises(noise.NoiseBenchError):
        noise.integrate_density([], [], 0.5, 500.0)


def test_sampled_share():
    # 4.16e-9 V^2 on the summing node, gain 2, OSR 128: 4 x 4.16e-9 / 128
    assert noise.sampled_v2(4.16e-9, 2.0) == pytest.approx(1.3e-10, rel=1e-6)
    assert noise.sampled_v2(4.16e-9, 1.0) == pytest.approx(3.25e-11, rel=1e-6)


def test_combine_rss():
    assert noise.combine_uv([(3e-6) ** 2, (4e-6) ** 2]) == pytest.approx(5.0)


# ---------------------------------------------------------------- simulator output
def test_parse_spectrum_and_value():
    text = ''.join(f'{f:e} {1e-7:e} {f:e} {2e-7:e}\n' for f in log_grid(0.5, 1e3))
    f, i, o = noise.parse_spectrum(text)
    assert len(f) == len(log_grid(0.5, 1e3)) and i[0] == 1e-7 and o[0] == 2e-7
    assert noise.parse_value('x\ncs_sim = 2.000000e-12\n', 'cs_sim') == 2e-12


def test_parse_garbled_fails():
    good = ''.join(f'{f:e} {1e-7:e} {f:e} {2e-7:e}\n' for f in log_grid(0.5, 1e3))
    with pytest.raises(noise.NoiseBenchError):
        noise.parse_spectrum(good.replace('e-07', 'e-0x', 1))
    with pytest.raises(noise.NoiseBenchError):
        noise.parse_spectrum('')
    lines = good.splitlines()
    lines[3] = '1 2 3'
    with pytest.raises(noise.NoiseBenchError):
        noise.parse_spectrum('\n'.join(lines))
    with pytest.raises(noise.NoiseBenchError):
        noise.parse_value('cs_sim = nan\n', 'cs_sim')
    with pytest.raises(noise.NoiseBenchError):
        noise.parse_value('nothing here\n', 'cs_sim')


# ---------------------------------------------------------------- the script as a whole
def run_script(tmp_path, netlist_text, header='*'):
    netlist = tmp_path / 'cells.spice'
    netlist.write_text(netlist_text)
    hdr = tmp_path / 'header.spice'
    hdr.write_text(header + '\n')
    env = dict(os.environ, SIGNOFF_HEADER=str(hdr), SIGNOFF_NETLIST=str(netlist),
               SIGNOFF_DIR=str(tmp_path / 'run'), SIGNOFF_TEMP='27', SIGNOFF_VDD='1.8',
               SIGNOFF_VCM='0.8', SIGNOFF_IBIAS='1e-6')
    return subprocess.run([sys.executable, os.path.join(ROOT, 'benches', 'noise.py')],
                          env=env, capture_output=True, text=True)


def test_script_fails_without_dac(tmp_path):
    text = '.subckt fr_ota1 a\n.ends\n.subckt fr_bias a\n.ends\n' + \
        NETLIST.replace('.subckt fr_dac', '.subckt fr_dac_x')
    r = run_script(tmp_path, text)
    assert r.returncode != 0
    assert 'vn_inband_uv' not in r.stdout


def test_script_fails_without_env(tmp_path):
    env = {k: v for k, v in os.environ.items() if not k.startswith('SIGNOFF_')}
    r = subprocess.run([sys.executable, os.path.join(ROOT, 'benches', 'noise.py')],
                       env=env, capture_output=True, text=True)
    assert r.returncode != 0
    assert 'vn_inband_uv' not in r.stdout


def test_script_fails_when_simulation_fails(tmp_path):
    # every capacitor is there but the header gives no models: ngspice must fail
    # and the script must not print a figure
    text = '.subckt fr_ota1 inp inn outp outn cmfb foldp foldn vbcm ibias VDD VSS\n.ends\n' \
        '.subckt fr_bias ibias vcmi ib1 ib2 ibt ibc VDD VSS\n.ends\n' + NETLIST
    r = run_script(tmp_path, text)
    assert r.returncode != 0
    assert 'vn_inband_uv' not in r.stdout
