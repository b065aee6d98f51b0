# =============================================================================
# test_measure.py  Tests of the curve figures
# =============================================================================
import math

import pytest

from numbat_vref import measure


def test_box_drift_known_line():
    temp = [-40.0, 27.0, 125.0]
    vout = [0.600, 0.6005, 0.6010]
    # 1 mV over 165 C at 600.5 mV mean
    expected = 0.001 / (0.6005 * 165.0) * 1e6
    assert measure.box_drift_ppm(temp, vout) == pytest.approx(expected, rel=1e-9)


def test_box_drift_order_free():
    temp = [-40.0, 27.0, 125.0]
    rising = [0.599, 0.600, 0.602]
    assert measure.box_drift_ppm(temp, rising) == pytest.approx(
        measure.box_drift_ppm(temp[::-1], rising[::-1]))


def test_box_drift_bow_uses_extremes():
    temp = [-40.0, 40.0, 125.0]
    bowed = [0.600, 0.603, 0.600]
    assert measure.box_drift_ppm(temp, bowed, v_ref=0.6) == pytest.approx(
        0.003 / (0.6 * 165) * 1e6)


def test_worst_error_both_signs():
    assert measure.worst_error_pct([0.594, 0.603]) == pytest.approx(1.0)
    assert measure.worst_error_pct([0.603, 0.594]) == pytest.approx(1.0)
    assert measure.worst_error_pct([0.606, 0.597]) == pytest.approx(1.0)


def test_line_change():
    assert measure.line_change_mv([2.3, 3.0, 3.6], [0.6, 0.6015, 0.6005]) == pytest.approx(1.5)


@pytest.mark.parametrize("temp, vout", [
    ([-40.0], [0.6]),
    ([-40.0, 125.0], [0.6]),
    ([-40.0, 125.0], [0.6, math.nan]),
    ([27.0, 27.0], [0.6, 0.6]),
])
def test_bad_sweeps_fail(temp, vout):
    with pytest.raises(ValueError):
        measure.box_drift_ppm(temp, vout)


def test_empty_output_fails():
    with pytest.raises(ValueError):
        measure.worst_error_pct([])
