"""Tests of benches/offset.py"""
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import fanrise_meas as fm  # noqa: E402
import offset  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
UNIT = "sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03"


def linear_table(step, mid_offset):
    return step * (np.arange(128) - 64) + mid_offset


def netlist(n_cs, n_cdac, dac_cell="fr_dac", unit=UNIT):
    lines = [".subckt fr_int1 tpp tpn bp bn"]
    lines += [f"XCSP{k} tpp bp {UNIT}" for k in range(1, n_cs + 1)]
    lines += [f"XCSN{k} tpn bn {UNIT}" for k in range(1, n_cs + 1)]
    lines += [".ends fr_int1", f".subckt {dac_cell} tpp tpn bp bn"]
    lines += [f"XCDP{k} tpp bp {unit}" for k in range(1, n_cdac + 1)]
    lines += [f"XCDN{k} tpn bn {unit}" for k in range(1, n_cdac + 1)]
    lines += [f".ends {dac_cell}"]
    return "\n".join(lines) + "\n"


# cover margin and reaches
def test_cover_margin_known():
    # 0.25 mV a code: -16 mV at code 0, +15.75 mV at 127, shifted by the offset
    print("cover margin of a linear trim")
    assert offset.cover_margin(linear_table(0.25, 3.0)) == pytest.approx(13.0)
    assert offset.cover_margin(linear_table(0.25, -3.0)) == pytest.approx(12.75)
    assert offset.cover_margin(linear_table(0.5, 3.0)) == pytest.approx(29.0)


def test_cover_margin_picks_the_worse_end_in_both_orders():
    # a trim that moves down with the code has its ends swapped: same range, same margin
    up = linear_table(0.25, 3.0)
    down = linear_table(-0.25, 3.0)
    assert offset.cover_margin(up) == pytest.approx(13.0)
    assert offset.cover_margin(down) == pytest.approx(min(19.0, 12.75))
    assert offset.cover_margin(up[::-1]) == pytest.approx(offset.cover_margin(up))


def test_cover_margin_negative_outside_the_range():
    assert offset.cover_margin(linear_table(0.25, 20.0)) == pytest.approx(-4.0)
    assert offset.cover_margin(linear_table(0.25, -20.0)) == pytest.approx(-4.25)
    # a dead trim covers nothing but an exact zero
    assert offset.cover_margin(np.full(128, 1.5)) == pytest.approx(-1.5)


def test_reaches_known_and_swapped_sign():
    pos, neg = offset.reaches(linear_table(0.25, 3.0))
    assert (pos, neg) == (pytest.approx(15.75), pytest.approx(16.0))
    pos, neg = offset.reaches(linear_table(-0.25, 3.0))
    assert (pos, neg) == (pytest.approx(16.0), pytest.approx(15.75))


def test_table_functions_reject_bad_tables():
    for bad in (np.zeros(127), np.zeros(129), np.r_[np.zeros(127), np.nan], []):
        with pytest.raises(fm.MeasError):
            offset.cover_margin(bad)
        with pytest.raises(fm.MeasError):
            offset.reaches(bad)


# noise gain from the capacitors
def test_noise_gain_from_unit_count():
    print("noise gain from the netlist's capacitors")
    assert offset.noise_gain(netlist(8, 8)) == pytest.approx(2.0)
    assert offset.noise_gain(netlist(8, 4)) == pytest.approx(1.5)
    # Cs and Cdac swapped is not the same gain
    assert offset.noise_gain(netlist(4, 8)) == pytest.approx(3.0)


def test_noise_gain_missing_or_garbled_fails():
    with pytest.raises(fm.MeasError):
        offset.noise_gain(netlist(8, 8, dac_cell="fr_other"))
    with pytest.raises(fm.MeasError):
        offset.noise_gain(netlist(8, 0))
    with pytest.raises(fm.MeasError):
        offset.noise_gain(netlist(8, 8, unit="sky130_fd_pr__cap_mim_m3_1 w=x l=11.03"))
    with pytest.raises(fm.MeasError):
        offset.noise_gain("")


# rows printed by the deck
def rows_text(values):
    return "\n".join(f"{offset.ROW} {c} {v:.6g} 1e-05" for c, v in values.items()) + "\n"


def test_parse_rows_known():
    print("rows of the deck's log")
    values = {c: 1e-4 * (c - 64) for c in offset.CODES}
    text = "Note: Starting dynamic gmin stepping\n" + rows_text(values) + "ngspice-45 done\n"
    rows = offset.parse_rows(text)
    assert sorted(rows) == sorted(offset.CODES)
    assert rows[0][0] == pytest.approx(-6.4e-3)
    assert rows[127][0] == pytest.approx(6.3e-3)
    assert rows[65][1] == pytest.approx(1e-5)


def test_parse_rows_missing_repeated_or_garbled_fails():
    values = {c: 1e-4 * (c - 64) for c in offset.CODES}
    text = rows_text(values)
    with pytest.raises(fm.MeasError):
        offset.parse_rows("")
    with pytest.raises(fm.MeasError):
        offset.parse_rows(text.replace(f"{offset.ROW} 127 ", "x 127 "))
    with pytest.raises(fm.MeasError):
        offset.parse_rows(text + f"{offset.ROW} 64 0 0\n")
    with pytest.raises(fm.MeasError):
        offset.parse_rows(text + f"{offset.ROW} 3 0 0\n")
    with open(os.path.join(CASES, "offset_rows_garbled.txt")) as f:
        with pytest.raises(fm.MeasError):
            offset.parse_rows(f.read())


# the whole table from the measured codes
def test_full_table_from_weights():
    print("the 128-code table from segments and LSB weights")
    truth = linear_table(0.25, 1.0)
    measured = {c: truth[c] for c in offset.CODES}
    measured[127] += 0.01
    table, predicted = offset.full_table(measured)
    assert np.allclose(predicted, truth)
    assert table[127] == pytest.approx(truth[127] + 0.01)
    assert np.allclose(table[:127], truth[:127])


def test_check_operating_point():
    offset.check_operating_point({64: (2e-3, 1e-4), 0: (-5e-3, 2e-4)})
    with pytest.raises(fm.MeasError):
        offset.check_operating_point({64: (0.5, 1e-4)})
    with pytest.raises(fm.MeasError):
        offset.check_operating_point({64: (1e-3, -0.05)})
