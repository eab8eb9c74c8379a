"""Tests of benches/sndr.py: spectrum, SNDR, textbook SQNR, peak and swings"""
import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import fanrise_meas as fm  # noqa: E402
import sndr  # noqa: E402

FS = 128e3
N = 2 ** 18
BIN = 103


def sine(amplitude, n=N, k=BIN):
    return amplitude * np.sin(2 * np.pi * k * np.arange(n) / n)


def expected_sndr_db(amplitude, sigma, band=(0.5, 500.0), fs=FS):
    # white noise of variance sigma^2 spreads flat over 0 to fs/2
    in_band = sigma ** 2 * (band[1] - band[0]) / (fs / 2)
    return 10 * math.log10(amplitude ** 2 / 2 / in_band)


# SNDR of a tone in white noise
@pytest.mark.parametrize("amplitude, sigma", [(0.3, 3e-3), (0.05, 1e-3), (0.35, 3e-2)])
def test_sndr_of_a_sine_in_white_noise(amplitude, sigma):
    print(f"sine {amplitude} V with {sigma} V rms of white noise")
    noise = np.random.default_rng(7).normal(0.0, sigma, N)
    value, amp = sndr.sndr(sine(amplitude) + noise, BIN)
    assert value == pytest.approx(expected_sndr_db(amplitude, sigma), abs=0.5)
    assert amp == pytest.approx(amplitude, rel=0.01)


def test_amplitude_error_of_two_moves_sndr_by_6_db():
    noise = np.random.default_rng(3).normal(0.0, 1e-3, N)
    low, _ = sndr.sndr(sine(0.1) + noise, BIN)
    high, _ = sndr.sndr(sine(0.2) + noise, BIN)
    assert high - low == pytest.approx(20 * math.log10(2), abs=0.1)


def test_band_follows_the_bin_width():
    # the band's bins are 0.5 Hz to 500 Hz at fs / N a bin: twice the rate halves them
    lo, hi = sndr.band_bins(N, FS, (0.5, 500.0))
    assert (lo, hi) == (2, 1024)
    lo2, hi2 = sndr.band_bins(N, 2 * FS, (0.5, 500.0))
    assert (lo2, hi2) == (2, 512)
    # and the same record read at twice the rate has half its noise in band (-3 dB)
    noise = np.random.default_rng(5).normal(0.0, 1e-3, N)
    at_fs, _ = sndr.sndr(sine(0.1) + noise, BIN, fs=FS)
    at_2fs, _ = sndr.sndr(sine(0.1) + noise, BIN, fs=2 * FS)
    assert at_2fs - at_fs == pytest.approx(10 * math.log10(2), abs=0.3)


def test_offset_stays_out_of_the_band():
    noise = np.random.default_rng(9).normal(0.0, 1e-3, N)
    clean, _ = sndr.sndr(sine(0.2) + noise, BIN)
    shifted, _ = sndr.sndr(sine(0.2) + noise + 0.01, BIN)
    assert shifted == pytest.approx(clean, abs=0.01)


def test_harmonic_counts_as_distortion():
    # a second harmonic 60 dB down, no noise: SNDR 60 dB
    x = sine(0.3) + sine(3e-4, k=2 * BIN)
    value, _ = sndr.sndr(x, BIN)
    assert value == pytest.approx(60.0, abs=0.1)


def test_tone_outside_the_band_fails():
    with pytest.raises(fm.MeasError):
        sndr.sndr(sine(0.3, k=2000), 2000)
    with pytest.raises(fm.MeasError):
        sndr.sndr(sine(0.3, k=1), 1)


@pytest.mark.parametrize("record", [[], [0.1] * 10, np.full((64, 2), 0.1),
                                    np.where(np.arange(N) == 5, np.nan, sine(0.3))])
def test_missing_or_garbled_record_fails(record):
    with pytest.raises(fm.MeasError):
        sndr.sndr(record, BIN)


def test_silent_band_fails():
    with pytest.raises(fm.MeasError):
        sndr.sndr(np.zeros(N), BIN)


# textbook SQNR
def test_textbook_sqnr_known_values():
    # A = 0.5: (0.125) / (1/12 x pi^4 / (5 x 128^5)) = 2.6455e9, 94.225 dB
    assert sndr.sqnr_textbook_db(0.5) == pytest.approx(94.225, abs=0.01)
    # half the step (5 levels) is 6.02 dB more; 1 dB less amplitude is 1 dB less
    assert sndr.sqnr_textbook_db(0.5, levels=5) - sndr.sqnr_textbook_db(0.5) == \
        pytest.approx(6.02, abs=0.01)
    assert sndr.sqnr_textbook_db(0.5 * 10 ** (-1 / 20)) == pytest.approx(93.225, abs=0.01)
    # doubling the OSR of a second-order loop gains 15 dB
    assert sndr.sqnr_textbook_db(0.5, osr=256) - sndr.sqnr_textbook_db(0.5) == \
        pytest.approx(15.05, abs=0.01)


def test_textbook_sqnr_bad_input_fails():
    with pytest.raises(fm.MeasError):
        sndr.sqnr_textbook_db(0.0)


# peak
def test_peak_picks_the_best_in_both_orders():
    runs = [(-1, 80.5), (-2, 82.0), (-6, 79.0)]
    assert sndr.peak(runs) == (-2, 82.0)
    assert sndr.peak(runs[::-1]) == (-2, 82.0)


def test_peak_of_nothing_or_nan_fails():
    with pytest.raises(fm.MeasError):
        sndr.peak([])
    with pytest.raises(fm.MeasError):
        sndr.peak([(-1, float("nan")), (-2, 80.0)])


# DR8 swings
def test_swings_peaks_and_overloads():
    record = {"v1": np.array([0.1, -0.5, 0.3]), "v2": np.array([-0.2, 0.1, 0.4]),
              "u": np.array([1.0, -1.6, 1.2]), "clip": np.array([0, 0, 1])}
    v1, v2, u, count = sndr.swings(record, 0.9, 0.9)
    assert (v1, v2, u) == (0.5, 0.4, 1.6)
    # one cycle over |u| = 1.5, one at a clip
    assert count == 2
    # a range that the record reaches counts too
    assert sndr.swings(record, 0.5, 0.9)[3] == 2
    assert sndr.swings(record, 0.1, 0.9)[3] == 3
