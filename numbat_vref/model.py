# =============================================================================
# model.py  Errors and noise of the reference
# =============================================================================
"""Model of the calibrated Banba reference, from block-deck parameters.

    VREF(T) = (R2/R1)·[VBE1(T) + (R1/R0)·VT·ln 8]
              + g·(Vos + Vtrim(code)) + Vos,buf + mirror terms + DEM residue

The bracket is the ideal core. The whole output is found by solving the
core's branch equations for each DEM state (Q1 = unit s, Q2 = the other
eight) with the measured unit VBE, resistances, mirror ratios, the start-up
block's draw on vq2 and the amplifier's input error E = va - vb; the terms
above are that solution split by finite differences.
"""

import json
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
KELVIN = 273.15
LN8 = math.log(8)
DEM_STATES = 9
CODE_BITS = 6
CODE_START = 32
CODE_MAX = 63
SEARCH_SHIFT = -0.5
VREF_NOMINAL = 0.600
CURRENT_UNIT = 1e-6
NOISE_GAMMA = 2.0 / 3.0
SOLVE_STEPS = 60


class ModelError(Exception):
    """Parameters that can't be read or a core that can't be solved."""


def thermal_voltage(temp_c):
    return BOLTZMANN * (np.asarray(temp_c, dtype=float) + KELVIN) / CHARGE


# -----------------------------------------------------------------------------
# parameters
# -----------------------------------------------------------------------------

@dataclass
class Parameters:
    """Block-deck figures at one corner, in volts, amperes, ohms and C.

    vbe is indexed [current level][temperature][unit]. The core values are
    taken at balance at core_temps: mirror ratios less one, the start-up
    block's draw on vq2, the buffer offset and the mirror's gm. code32 is
    E = va - vb at code 32 in run; trim0 and trim63 are the trim at codes 0
    and 63 against the centre between codes 31 and 32. The DAC's half leg sits
    on the other side during the search, which therefore sees the run trim of
    the code less half a step (SEARCH_SHIFT).
    """
    corner: str
    temp_cal: float
    temps: np.ndarray
    currents: np.ndarray
    vbe: np.ndarray
    r0: np.ndarray
    r1a: np.ndarray
    r1b: np.ndarray
    r2: np.ndarray
    core_temps: np.ndarray
    mirror_m2: np.ndarray
    mirror_m3: np.ndarray
    qs_current: np.ndarray
    buffer_offset: np.ndarray
    mirror_gm: np.ndarray
    amplifier_temps: np.ndarray
    code32: np.ndarray
    trim0: np.ndarray
    trim63: np.ndarray
    comparator_offset: float = 0.0

    def to_json(self):
        data = {"corner": self.corner, "temp_cal": self.temp_cal,
                "temps": self.temps.tolist(),
                "npn": {"currents": self.currents.tolist(), "vbe": self.vbe.tolist()},
                "resistors": {name: getattr(self, name).tolist()
                              for name in ("r0", "r1a", "r1b", "r2")},
                "core": {"temps": self.core_temps.tolist()},
                "amplifier": {"temps": self.amplifier_temps.tolist()},
                "comparator_offset": self.comparator_offset}
        for name in CORE_KEYS:
            data["core"][name] = getattr(self, name).tolist()
        for name in AMPLIFIER_KEYS:
            data["amplifier"][name] = getattr(self, name).tolist()
        return json.dumps(data, indent=1)


CORE_KEYS = ("mirror_m2", "mirror_m3", "qs_current", "buffer_offset", "mirror_gm")
AMPLIFIER_KEYS = ("code32", "trim0", "trim63")


def _array(data, path, key, ndim):
    node = data
    for part in key.split("."):
        if not isinstance(node, dict) or part not in node:
            raise ModelError(f"{path}: no '{key}' in the parameters")
        node = node[part]
    try:
        values = np.asarray(node, dtype=float)
    except (TypeError, ValueError):
        raise ModelError(f"{path}: '{key}' is not a table of numbers") from None
    if values.ndim != ndim:
        raise ModelError(f"{path}: '{key}' has {values.ndim} dimensions, expected {ndim}")
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise ModelError(f"{path}: '{key}' is empty or holds a value that is not finite")
    return values


def load_parameters(path):
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: parameter file not found")
    try:
        data = json.loads(path.read_text())
    except (UnicodeDecodeError, json.JSONDecodeError) as error:
        raise ModelError(f"{path}: not a JSON parameter file ({error})") from None
    if not isinstance(data, dict):
        raise ModelError(f"{path}: not a JSON parameter file (no table at the top)")

    temps = _array(data, path, "temps", 1)
    currents = _array(data, path, "npn.currents", 1)
    vbe = _array(data, path, "npn.vbe", 3)
    if vbe.shape != (len(currents), len(temps), DEM_STATES):
        raise ModelError(f"{path}: 'npn.vbe' is {vbe.shape}, expected "
                         f"({len(currents)}, {len(temps)}, {DEM_STATES})")
    if len(currents) < 4 or np.any(currents <= 0) or np.any(np.diff(currents) <= 0):
        raise ModelError(f"{path}: 'npn.currents' needs four or more rising positive currents")
    if np.any(np.diff(temps) <= 0):
        raise ModelError(f"{path}: 'temps' must rise")

    resistors = {}
    for name in ("r0", "r1a", "r1b", "r2"):
        resistors[name] = _array(data, path, f"resistors.{name}", 1)
        if resistors[name].shape != temps.shape or np.any(resistors[name] <= 0):
            raise ModelError(f"{path}: 'resistors.{name}' must hold one positive value a temperature")

    core_temps = _array(data, path, "core.temps", 1)
    core = {name: _array(data, path, f"core.{name}", 1) for name in CORE_KEYS}
    amplifier_temps = _array(data, path, "amplifier.temps", 1)
    amplifier = {name: _array(data, path, f"amplifier.{name}", 1) for name in AMPLIFIER_KEYS}
    for group, grid, table in (("core", core_temps, core), ("amplifier", amplifier_temps, amplifier)):
        if np.any(np.diff(grid) <= 0):
            raise ModelError(f"{path}: '{group}.temps' must rise")
        for name, values in table.items():
            if values.shape != grid.shape:
                raise ModelError(f"{path}: '{group}.{name}' must hold one value a temperature")

    try:
        temp_cal = float(data["temp_cal"])
        comparator_offset = float(data.get("comparator_offset", 0.0))
    except (KeyError, TypeError, ValueError):
        raise ModelError(f"{path}: 'temp_cal' must be a number") from None
    if not temps[0] <= temp_cal <= temps[-1]:
        raise ModelError(f"{path}: calibration at {temp_cal} C lies outside the temperatures")
    return Parameters(str(data.get("corner", "")), temp_cal, temps, currents, vbe,
                      core_temps=core_temps, amplifier_temps=amplifier_temps,
                      comparator_offset=comparator_offset, **resistors, **core, **amplifier)


# -----------------------------------------------------------------------------
# npn unit
# -----------------------------------------------------------------------------

class Unit:
    """Nominal npn unit VBE(ln I, T) and the area offset of each unit.

    The nominal unit is the mean of the nine, fitted as a cubic in ln I at
    each temperature. Unit k is the nominal unit with its saturation current
    scaled by exp(area_k), taken over every level and temperature.
    """

    def __init__(self, temps, currents, vbe):
        self.temps = temps
        levels = np.log(currents / CURRENT_UNIT)
        self.centre = levels.mean()
        nominal = vbe.mean(axis=2)
        basis = np.vander(levels - self.centre, 4)
        self.coefficients = np.linalg.lstsq(basis, nominal, rcond=None)[0].T
        slope = self._slope(levels[:, None] - self.centre)
        self.area = -((vbe - nominal[:, :, None]) / slope[:, :, None]).mean(axis=(0, 1))
        self.area -= self.area.mean()

    def at(self, indices):
        """The same unit at a subset of its temperatures."""
        subset = Unit.__new__(Unit)
        subset.temps = self.temps[indices]
        subset.centre = self.centre
        subset.coefficients = self.coefficients[indices]
        subset.area = self.area
        return subset

    def vbe(self, level, area=0.0):
        """VBE of a unit with area offset area at ln(I / 1 uA) = level."""
        return self._poly(level - area - self.centre)

    def level(self, voltage, area=0.0):
        """ln(I / 1 uA) of a unit with area offset area at VBE = voltage."""
        x = (voltage - self.coefficients[:, 3]) / self.coefficients[:, 2]
        for _ in range(6):
            x = x - (self._poly(x) - voltage) / self._slope(x)
        return x + self.centre + area

    def _poly(self, x):
        a, b, c, d = (self.coefficients[:, k] for k in range(4))
        return ((a * x + b) * x + c) * x + d

    def _slope(self, x):
        a, b, c, _ = (self.coefficients[:, k] for k in range(4))
        return (3 * a * x + 2 * b) * x + c


# -----------------------------------------------------------------------------
# core
# -----------------------------------------------------------------------------

INJECTION_NODES = ("va", "vb", "r0", "vq2", "vbg")


@dataclass
class Core:
    """Core and output values at each model temperature.

    Arrays end in the temperature axis and may lead with a die axis; area
    ends in the nine units. m2 and m3 are I_M2/I_M1 - 1 and I_M3/I_M1 - 1.
    """
    r0: np.ndarray
    r1a: np.ndarray
    r1b: np.ndarray
    r2: np.ndarray
    m2: np.ndarray
    m3: np.ndarray
    qs_current: np.ndarray
    buffer_offset: np.ndarray
    area: np.ndarray

    def replace(self, **changes):
        values = dict(self.__dict__)
        values.update(changes)
        return Core(**values)


def solve_state(unit, core, state, error, injection=None):
    """Branch currents and output of the core in one DEM state.

    error is the amplifier's input error E = va - vb. Unknown ln I_Q1 is
    found by Newton steps on the Q2 group's balance, every branch following
    from it:
        va   = VBE1(I_Q1)                  vb = va - E
        I1   = va/R1a + I_Q1               I2 = (1 + m2)·I1
        I_R0 = I2 - vb/R1b                 V2 = vb - I_R0·R0
        I_Q2 = I_R0 - I_qs = Σ(k≠s) I_k(V2)
        vbg  = (1 + m3)·I1·R2              vout = vbg + Vos,buf
    injection adds small-signal currents into va, vb, vq2 and vbg and across
    R0 (from vb to vq2), in amperes.
    """
    inject = {name: 0.0 for name in INJECTION_NODES}
    inject.update(injection or {})
    area_q1 = core.area[..., state, None]
    others = [k for k in range(DEM_STATES) if k != state]
    group_area = np.log(np.exp(core.area[..., others]).sum(axis=-1))[..., None]

    def balance(level):
        va = unit.vbe(level, area_q1)
        i_q1 = np.exp(level) * CURRENT_UNIT
        vb = va - error
        i1 = va / core.r1a + i_q1 - inject["va"]
        i_r0 = (1 + core.m2) * i1 + inject["vb"] - vb / core.r1b
        v2 = vb - (i_r0 - inject["r0"]) * core.r0
        i_q2 = i_r0 + inject["vq2"] - core.qs_current
        with np.errstate(invalid="ignore", divide="ignore"):
            mismatch = unit.level(v2, group_area) - np.log(i_q2 / CURRENT_UNIT)
        mismatch = np.where(i_q2 > 0, mismatch, 50.0)
        return mismatch, va, vb, i1, i_q1, i_q2

    vt = thermal_voltage(unit.temps)
    level = np.log(vt * LN8 / core.r0 / CURRENT_UNIT) + np.zeros(np.broadcast(area_q1, error, core.r0).shape)
    delta = 1e-6
    for _ in range(SOLVE_STEPS):
        value = balance(level)[0]
        slope = (balance(level + delta)[0] - value) / delta
        step = np.clip(value / np.where(slope < 0, slope, -1.0), -0.5, 0.5)
        level = level - step
        if np.max(np.abs(step)) < 1e-12:
            break
    mismatch, va, vb, i1, i_q1, i_q2 = balance(level)
    if not np.all(np.abs(mismatch) < 1e-9):
        raise ModelError(f"the core has no solution in DEM state {state}")
    vbg = ((1 + core.m3) * i1 + inject["vbg"]) * core.r2
    return {"va": va, "vb": vb, "i1": i1, "i_q1": i_q1, "i_q2": i_q2,
            "vbg": vbg, "vout": vbg + core.buffer_offset}


def period_mean(unit, core, error, injection=None):
    """Output averaged over the nine DEM states, as the rotation does."""
    total = 0.0
    for state in range(DEM_STATES):
        total = total + solve_state(unit, core, state, error, injection)["vout"]
    return total / DEM_STATES


def successive_approximation(residue, sense):
    """Code that the controller settles on.

    Starts at 32, sets each bit on trial and keeps it when cmp = 0. cmp is
    the sign of the integrated residue as seen through the trim's sense
    (sense = +1 when the residue rises with the code), so each kept bit
    moves the residue towards zero. residue may return an array of dies.
    """
    code = 0
    for bit in reversed(range(CODE_BITS)):
        trial = code | (1 << bit)
        cmp = np.asarray(residue(trial)) * sense > 0
        code = np.where(cmp, code, trial)
    return code


# -----------------------------------------------------------------------------
# model at one corner
# -----------------------------------------------------------------------------

class Model:
    def __init__(self, parameters):
        p = parameters
        self.parameters = p
        self.temps = p.temps
        self.unit = Unit(p.temps, p.currents, p.vbe)

        def on_grid(grid, values):
            return np.interp(p.temps, grid, values)

        self.core = Core(r0=p.r0, r1a=p.r1a, r1b=p.r1b, r2=p.r2,
                         m2=on_grid(p.core_temps, p.mirror_m2),
                         m3=on_grid(p.core_temps, p.mirror_m3),
                         qs_current=on_grid(p.core_temps, p.qs_current),
                         buffer_offset=on_grid(p.core_temps, p.buffer_offset),
                         area=self.unit.area)
        self.mirror_gm = on_grid(p.core_temps, p.mirror_gm)
        self.code32 = on_grid(p.amplifier_temps, p.code32)
        self.trim_step = on_grid(p.amplifier_temps, (p.trim63 - p.trim0) / CODE_MAX)
        self.cal_index = int(np.argmin(np.abs(p.temps - p.temp_cal)))

    # ---- amplifier error and calibration ----
    def error(self, code):
        """E = va - vb at each temperature with the trim at code."""
        return self.code32 + self.trim_step * (code - CODE_START)

    def search_error(self, code, offset=0.0):
        """E seen by the search at the calibration temperature, half leg on the search side."""
        k = self.cal_index
        return (self.code32[k] + offset + self.trim_step[k] * (code + SEARCH_SHIFT - CODE_START)
                + self.parameters.comparator_offset)

    def calibrate(self, offset=0.0):
        """Code of the controller at the calibration temperature; offset adds to Vos."""
        sense = np.sign(self.trim_step[self.cal_index])
        return int(successive_approximation(lambda code: self.search_error(code, offset), sense))

    def residual(self, code=None):
        """E after calibration at the calibration temperature."""
        code = self.calibrate() if code is None else code
        return float(self.error(code)[self.cal_index])

    # ---- output ----
    def output(self, code, core=None, injection=None):
        return period_mean(self.unit, core or self.core, self.error(code), injection)

    def before_calibration(self):
        return self.output(CODE_START)

    def after_calibration(self):
        code = self.calibrate()
        return code, self.output(code)

    def ideal(self):
        """(R2/R1)·[VBE1 + (R1/R0)·VT·ln 8], VBE1 of the nominal unit at VT·ln 8/R0."""
        vt = thermal_voltage(self.temps)
        r1 = (self.core.r1a + self.core.r1b) / 2
        vbe1 = self.unit.vbe(np.log(vt * LN8 / self.core.r0 / CURRENT_UNIT))
        return self.core.r2 / r1 * (vbe1 + r1 / self.core.r0 * vt * LN8)

    def gain(self, code=None):
        """g = d vout / d E at each temperature."""
        code = self.calibrate() if code is None else code
        error = self.error(code)
        delta = 1e-4
        upper = period_mean(self.unit, self.core, error + delta)
        lower = period_mean(self.unit, self.core, error - delta)
        return (upper - lower) / (2 * delta)

    def terms(self, code=None):
        """Each term of the calibrated output in volts, at every temperature.

        Each term is the output with its source present against the output
        without it; the remainder holds what the ideal bracket leaves out
        (the units' ideality, R1a against R1b, the start-up block's draw).
        """
        code = self.calibrate() if code is None else code
        error = self.error(code)
        zero = np.zeros_like(self.temps)
        bare = self.core.replace(m2=zero, m3=zero, buffer_offset=zero,
                                 area=np.zeros_like(self.core.area))
        base = period_mean(self.unit, bare, 0.0)
        result = {"ideal": self.ideal()}
        result["amplifier"] = period_mean(self.unit, bare, error) - base
        result["buffer"] = self.core.buffer_offset.copy()
        result["mirror_m2"] = period_mean(self.unit, bare.replace(m2=self.core.m2), 0.0) - base
        result["mirror_m3"] = period_mean(self.unit, bare.replace(m3=self.core.m3), 0.0) - base
        result["dem_residue"] = period_mean(self.unit, bare.replace(area=self.core.area), 0.0) - base
        result["remainder"] = base - result["ideal"]
        total = self.output(code)
        result["interaction"] = total - sum(result.values())
        return result

    def sensitivities(self):
        """Output change at the calibration temperature for a unit move of each term, in volts."""
        k = self.cal_index
        code = self.calibrate()
        base = self.output(code)[k]

        def moved(**changes):
            return float(self.output(code, self.core.replace(**changes))[k] - base)

        return {
            "amplifier_per_mv": float(self.gain(code)[k]) * 1e-3,
            "mirror_m2_per_pct": moved(m2=self.core.m2 + 0.01),
            "mirror_m3_per_pct": moved(m3=self.core.m3 + 0.01),
            "r2_per_pct": moved(r2=self.core.r2 * 1.01),
            "r0_per_pct": moved(r0=self.core.r0 * 1.01),
            "r1a_per_pct": moved(r1a=self.core.r1a * 1.01),
            "r1b_per_pct": moved(r1b=self.core.r1b * 1.01),
            "buffer_per_mv": 1e-3,
        }

    # ---- noise ----
    def noise(self, code=None):
        """Output noise density of each source at the calibration temperature, V/sqrt(Hz).

        White densities within the core loop's bandwidth: thermal noise of
        each resistor, shot noise of Q1 and the Q2 group, and channel noise
        4kT·gamma·gm of each mirror branch with gm from the opened-loop deck.
        The amplifier's and buffer's own noise is not held here.
        """
        k = self.cal_index
        code = self.calibrate() if code is None else code
        error = self.error(code)
        point = solve_state(self.unit, self.core, 0, error)
        kt = BOLTZMANN * (self.temps[k] + KELVIN)
        sources = {
            "R1a": ("va", 4 * kt / self.core.r1a[k]),
            "R1b": ("vb", 4 * kt / self.core.r1b[k]),
            "R0": ("r0", 4 * kt / self.core.r0[k]),
            "R2": ("vbg", 4 * kt / self.core.r2[k]),
            "Q1": ("va", 2 * CHARGE * point["i_q1"][k]),
            "Q2": ("vq2", 2 * CHARGE * point["i_q2"][k]),
            "M1": ("va", 4 * kt * NOISE_GAMMA * self.mirror_gm[k]),
            "M2": ("vb", 4 * kt * NOISE_GAMMA * self.mirror_gm[k]),
            "M3": ("vbg", 4 * kt * NOISE_GAMMA * self.mirror_gm[k]),
        }
        delta = 1e-10
        base = solve_state(self.unit, self.core, 0, error)["vout"][k]
        result = {}
        for name, (node, density) in sources.items():
            moved = solve_state(self.unit, self.core, 0, error, {node: delta})["vout"][k]
            result[name] = float(abs(moved - base) / delta * math.sqrt(density))
        return result


def load(path):
    return Model(load_parameters(path))


def largest_difference(temps, first, second):
    """Largest |first - second| and the temperature where it falls."""
    difference = np.abs(np.asarray(first, dtype=float) - np.asarray(second, dtype=float))
    if difference.shape != np.shape(temps) or difference.size == 0:
        raise ModelError("the curves and the temperatures differ in length")
    if not np.all(np.isfinite(difference)):
        raise ModelError("a curve holds a value that is not finite")
    k = int(np.argmax(difference))
    return float(difference[k]), float(np.asarray(temps)[k])
