# conversion bench: the model's agreement figure
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))
import conversion as cv  # noqa: E402
import fanrise_meas as fm  # noqa: E402


def test_model_agree_is_the_mean_code_difference_in_percent_of_span():
    assert cv.model_agree_pct(0.25, 0.25) == 0.0
    assert cv.model_agree_pct(0.26, 0.25) == pytest.approx(1.0)
    assert cv.model_agree_pct(0.25, 0.26) == pytest.approx(1.0)
    assert cv.model_agree_pct(-0.3, 0.3) == pytest.approx(60.0)


@pytest.mark.parametrize("a, b", [(float("nan"), 0.0), (0.0, 1.5), (-2.0, 0.0)])
def test_model_agree_rejects_impossible_means(a, b):
    with pytest.raises(fm.MeasError):
        cv.model_agree_pct(a, b)
