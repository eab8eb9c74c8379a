# calibration bench: result parsing and offsets
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))
import calibration as cb  # noqa: E402
import fanrise_meas as fm  # noqa: E402


def test_parse_result_reads_code_and_cycles():
    text = "- verilator banner\ncalibration_tb: code 71 cycles 29123\n- done\n"
    assert cb.parse_result(text) == (71, 29123)


@pytest.mark.parametrize("text", [
    "",
    "calibration_tb: code 7l cycles 29123\n",
    "calibration_tb: code 128 cycles 29123\n",
    "calibration_tb: code 1 cycles 2\ncalibration_tb: code 2 cycles 2\n",
])
def test_parse_result_rejects_missing_garbled_or_repeated(text):
    with pytest.raises(fm.MeasError):
        cb.parse_result(text)


def test_offsets_before_at_mid_code_after_at_found_code():
    table = [0.25 * (c - 60) for c in range(128)]
    assert cb.offsets(table, 60) == (1.0, 0.0)
    assert cb.offsets(table, 62) == (1.0, 0.5)
    assert cb.offsets(table, 58) == (1.0, -0.5)


def test_offsets_reject_short_table():
    with pytest.raises(fm.MeasError):
        cb.offsets([0.0] * 127, 64)
