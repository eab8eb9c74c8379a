"""Tests of benches/fanrise_deck.py: the trim pins and CAL that the benches drive."""
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import fanrise_deck as fd  # noqa: E402

P = {"vdd": 1.8, "vcm": 0.8, "vrefp": 1.2, "vrefn": 0.4, "ibias": 1e-6}


def levels(lines, prefix):
    out = {}
    for ln in lines:
        w = ln.split()
        if w and w[0].startswith(prefix) and w[2] == "0" and w[3] == "DC":
            out[w[0]] = float(w[4])
    return out


def test_mid_code_sets_only_t6():
    v = levels(fd.host_sources(P, 1e-6, cal=False, trim_code=64), "VT")
    assert v == {"VT6": 1.8, "VT5": 0, "VT4": 0, "VT3": 0, "VT2": 0, "VT1": 0, "VT0": 0}


def test_code_bits_in_order():
    v = levels(fd.host_sources(P, 1e-6, cal=False, trim_code=0b0000101), "VT")
    assert v["VT0"] == 1.8 and v["VT2"] == 1.8 and v["VT1"] == 0 and v["VT6"] == 0


def test_cal_level():
    assert levels(fd.host_sources(P, 1e-6, cal=True, trim_code=0), "VCAL") == {"VCAL": 1.8}
    assert levels(fd.host_sources(P, 1e-6, cal=False, trim_code=0), "VCAL") == {"VCAL": 0}


def test_strobe_breakpoints_cover_the_windows_once_a_period():
    lines = fd.strobe_breakpoints()
    pwl = lines[1]
    assert pwl.startswith("VBRK brk 0 PWL(") and pwl.endswith(") r=0")
    values = [float(x) for x in pwl[pwl.index("(") + 1:pwl.index(")")].split()]
    times, levels = values[0::2], values[1::2]
    # a flat waveform: the source only sets breakpoints
    assert all(v == 0 for v in levels)
    assert times[0] == 0 and times[-1] == pytest.approx(fd.T)
    assert all(b > a for a, b in zip(times, times[1:]))
    fall = fd.T / 2
    strobe = [t - fall for t in times if 100e-9 < t - fall < 500e-9]
    assert strobe[0] == pytest.approx(110e-9) and strobe[-1] == pytest.approx(440e-9)
    assert max(b - a for a, b in zip(strobe, strobe[1:])) == pytest.approx(3e-9)
    # the node is loaded by its own resistor and nothing else
    assert lines[2].split()[1:3] == ["brk", "0"]


def test_trim_pins_left_to_the_bench():
    lines = fd.host_sources(P, 1e-6, cal=True, trim_code=None)
    assert not [ln for ln in lines if ln.startswith("VT")]
    assert sorted(ln.split()[0] for ln in lines if ln.startswith("RT")) == [
        f"RT{k}" for k in range(7)]
