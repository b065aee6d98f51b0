# =============================================================================
# montecarlo.py  Yield of the calibrated reference on the model
# =============================================================================
"""Monte Carlo of dies on the model of errors and noise.

Each die draws the mismatch terms that calibration never sees (unit area,
resistor ratios, mirror ratios, buffer offset) and the amplifier offset that
it nulls, with the 1-sigma spreads taken from mismatch samples of the block
decks. The controller's search runs on each die at the calibration
temperature, and the period mean of the output is solved from -40 to 125 C.
"""

import math
import time
from dataclasses import dataclass, fields

import numpy as np

from numbat_vref import model

ACCURACY_PCT = 1.5
DRIFT_PPM = 75.0
TEMP_STEP = 15


@dataclass
class Spread:
    """1-sigma mismatch of each term; resistors against R1a, relative."""
    unit_area: float
    r0: float
    r1b: float
    r2: float
    mirror_m2: float
    mirror_m3: float
    buffer_offset: float
    amplifier: float
    comparator: float = 0.0

    def rows(self):
        return [(item.name, getattr(self, item.name)) for item in fields(self)]


def spread_from_samples(samples):
    """Spreads over mismatch samples of the block decks at one corner.

    Each sample's unit areas are measured against its own mean of nine, so
    their pooled sigma is scaled by sqrt(9/8).
    """
    if len(samples) < 3:
        raise model.ModelError(f"{len(samples)} mismatch samples; three or more are needed")
    k = [sample.cal_index for sample in samples]
    areas = np.concatenate([sample.unit.area for sample in samples])

    def spread(values):
        return float(np.std(values, ddof=1))

    def relative(name):
        return spread([getattr(s.core, name)[j] / s.core.r1a[j] for s, j in zip(samples, k)]) / float(
            np.mean([getattr(s.core, name)[j] / s.core.r1a[j] for s, j in zip(samples, k)]))

    return Spread(
        unit_area=float(np.sqrt(np.mean(areas**2)) * math.sqrt(model.DEM_STATES / (model.DEM_STATES - 1))),
        r0=relative("r0"), r1b=relative("r1b"), r2=relative("r2"),
        mirror_m2=spread([s.core.m2[j] for s, j in zip(samples, k)]),
        mirror_m3=spread([s.core.m3[j] for s, j in zip(samples, k)]),
        buffer_offset=spread([s.core.buffer_offset[j] for s, j in zip(samples, k)]),
        amplifier=spread([s.code32[j] for s, j in zip(samples, k)]),
    )


@dataclass
class Dies:
    temps: np.ndarray
    codes: np.ndarray
    outputs: np.ndarray
    error_pct: np.ndarray
    drift_ppm: np.ndarray
    cpu_s: float


def run(nominal, spread, count, seed=1):
    """count dies of the nominal model with the given spreads; outputs in volts."""
    started = time.process_time()
    rng = np.random.default_rng(seed)
    index = np.flatnonzero(np.isin(nominal.temps, np.arange(-40, 126, TEMP_STEP)))
    if len(index) < 2 or nominal.temps[index[0]] != -40 or nominal.temps[index[-1]] != 125:
        raise model.ModelError("the nominal model does not reach -40 and 125 C on its grid")
    unit = nominal.unit.at(index)
    base = nominal.core

    def draw(sigma, shape=(count, 1)):
        return rng.normal(0.0, sigma, shape)

    core = model.Core(
        r0=base.r0[index] * (1 + draw(spread.r0)),
        r1a=base.r1a[index] * np.ones((count, 1)),
        r1b=base.r1b[index] * (1 + draw(spread.r1b)),
        r2=base.r2[index] * (1 + draw(spread.r2)),
        m2=base.m2[index] + draw(spread.mirror_m2),
        m3=base.m3[index] + draw(spread.mirror_m3),
        qs_current=base.qs_current[index],
        buffer_offset=base.buffer_offset[index] + draw(spread.buffer_offset),
        area=draw(spread.unit_area, (count, model.DEM_STATES)),
    )
    offset = draw(spread.amplifier)
    comparator = draw(spread.comparator) if spread.comparator > 0 else 0.0

    k = nominal.cal_index
    step = nominal.trim_step[k]
    residue = lambda code: (nominal.code32[k] + offset[:, 0]
                            + step * (code + model.SEARCH_SHIFT - model.CODE_START)
                            + np.ravel(comparator))
    codes = model.successive_approximation(residue, np.sign(step))
    error = (nominal.code32[index] + offset
             + nominal.trim_step[index] * (codes[:, None] - model.CODE_START))
    outputs = model.period_mean(unit, core, error)

    error_pct = np.max(np.abs(outputs - model.VREF_NOMINAL), axis=1) / model.VREF_NOMINAL * 100
    span = unit.temps[-1] - unit.temps[0]
    drift_ppm = (outputs.max(axis=1) - outputs.min(axis=1)) / (outputs.mean(axis=1) * span) * 1e6
    return Dies(unit.temps, codes, outputs, error_pct, drift_ppm, time.process_time() - started)


def summary(dies):
    """Fractions within the limits, and mean, 3 sigma and worst of each figure."""
    result = {"dies": len(dies.codes),
              "within_accuracy": float(np.mean(dies.error_pct <= ACCURACY_PCT)),
              "within_drift": float(np.mean(dies.drift_ppm <= DRIFT_PPM)),
              "within_both": float(np.mean((dies.error_pct <= ACCURACY_PCT) & (dies.drift_ppm <= DRIFT_PPM)))}
    for name, values in (("error_pct", dies.error_pct), ("drift_ppm", dies.drift_ppm)):
        result[f"{name}_mean"] = float(np.mean(values))
        result[f"{name}_3sigma"] = float(3 * np.std(values))
        result[f"{name}_worst"] = float(np.max(values))
    output = dies.outputs.mean(axis=1)
    result["output_mean_mv"] = float(np.mean(output) * 1e3)
    result["output_3sigma_mv"] = float(3 * np.std(output) * 1e3)
    result["code_min"] = int(dies.codes.min())
    result["code_max"] = int(dies.codes.max())
    return result
