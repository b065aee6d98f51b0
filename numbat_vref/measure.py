# =============================================================================
# measure.py  Figures from swept reference curves
# =============================================================================
"""Box-method drift, worst error and line change of a reference curve.

Each function takes the swept variable and the output in volts and raises
ValueError on input that cannot give a figure.
"""

import math

VREF_NOMINAL = 0.600


def _check(x, y):
    if len(x) != len(y):
        raise ValueError(f"sweep has {len(x)} points but output has {len(y)}")
    if len(x) < 2:
        raise ValueError("a sweep needs at least two points")
    for value in list(x) + list(y):
        if not math.isfinite(value):
            raise ValueError(f"non-finite value {value!r} in the sweep")


def box_drift_ppm(temp, vout, v_ref=None):
    """(max - min) / (v_ref * (Tmax - Tmin)) in ppm/C; v_ref defaults to the mean."""
    _check(temp, vout)
    span = max(temp) - min(temp)
    if span <= 0:
        raise ValueError("temperature sweep has no span")
    level = sum(vout) / len(vout) if v_ref is None else v_ref
    return (max(vout) - min(vout)) / (level * span) * 1e6


def worst_error_pct(vout, nominal=VREF_NOMINAL):
    """Largest |vout - nominal| as a percentage of nominal."""
    if len(vout) == 0:
        raise ValueError("no output values")
    for value in vout:
        if not math.isfinite(value):
            raise ValueError(f"non-finite value {value!r} in the output")
    return max(abs(v - nominal) for v in vout) / nominal * 100


def line_change_mv(vdda, vout):
    """Output change over the supply sweep (max - min), in mV."""
    _check(vdda, vout)
    return (max(vout) - min(vout)) * 1e3
