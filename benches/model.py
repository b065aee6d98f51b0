#!/usr/bin/env python3
# =============================================================================
# model.py  Model fit from block decks against transistors
# =============================================================================
"""Command bench of the model of errors and noise.

err_mv is the largest |model - transistors| of the calibrated output's
period mean from -40 to 125 C; --blocks stops after the model's fit.
"""

import argparse
import os
import re
import resource
import sys
from pathlib import Path

import numpy as np

import held_sweep
import heldop

sys.path.insert(0, str(heldop.ROOT))
from numbat_vref import measure, model  # noqa: E402

BENCHES = heldop.ROOT / "benches"
TEMP_LOW = -40
TEMP_HIGH = 125
CORE_TEMP_STEP = 33
# The balance sits at 1.17 to 1.26 V of source-gate voltage at every corner
# and temperature. The sweep stays above 1.13 V, because lower down, under
# mismatch at 125 C, the extracted units' thermal node went NaN.
CORE_SWEEP = (1.13, 1.40, 0.003)
SWEEP_SCALE = "v-sweep"
NPN_LEVELS = ("0.1", "0.2", "0.4", "0.8", "1.6", "3.2", "6.4")


# -----------------------------------------------------------------------------
# decks through the corner's header and netlist
# -----------------------------------------------------------------------------

def header_at(run_dir, header, temp):
    """Copy of the corner's header at another temperature."""
    text = Path(header).read_text()
    text, count = re.subn(r"^\.temp\s+\S+", f".temp {temp:g}", text, flags=re.MULTILINE)
    if count != 1:
        heldop.fail(f"{header} holds no single .temp line")
    path = Path(run_dir) / f"header_{temp:g}.spice"
    path.write_text(text)
    return path


def block_deck(name, header, netlist, control=None):
    """A plain deck of benches/ with the header and netlist, and optionally another control part."""
    text = (BENCHES / name).read_text()
    title, body = text.split("\n", 1)
    body = body.replace("$ROOT", str(heldop.ROOT))
    body = body.replace("$PDK_ROOT", os.environ.get("PDK_ROOT", "/opt/pdk"))
    if control is not None:
        body = body.split(".control")[0] + control
    return f"{title}\n.include {header}\n.include {netlist}\n{body}"


def table(path):
    """Columns of a wrdata file with vector names, by name."""
    if not path.exists():
        heldop.fail(f"{path.name} was not written")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    names = lines[0]
    try:
        values = np.array([[float(x) for x in line] for line in lines[1:]])
    except ValueError:
        heldop.fail(f"{path.name} holds a value that is not a number")
    if values.ndim != 2 or values.shape[1] != len(names):
        heldop.fail(f"{path.name} is not a table of {len(names)} columns")
    return {name: values[:, k] for k, name in enumerate(names)}


def echoed(text, names, source):
    found = {}
    for name in names:
        match = re.search(rf"^{name} = (\S+)", text, re.MULTILINE)
        if not match:
            heldop.fail(f"no '{name}' in the output of {source}")
        found[name] = float(match.group(1))
    return found


# -----------------------------------------------------------------------------
# block decks
# -----------------------------------------------------------------------------

def npn_units(run_dir, header, netlist):
    heldop.run(block_deck("model_npn.sp", header, netlist), run_dir / "model_npn.sp")
    temps, vbe = None, []
    for level in NPN_LEVELS:
        columns = table(run_dir / f"npn_{level}")
        temps = columns["temp-sweep"]
        vbe.append(np.stack([columns[f"v(n{k})"] for k in range(model.DEM_STATES)], axis=1))
    currents = np.array([float(level) * 1e-6 for level in NPN_LEVELS])
    return temps, currents, np.array(vbe)


def resistors(run_dir, header, netlist, temps):
    heldop.run(block_deck("model_res.sp", header, netlist), run_dir / "model_res.sp")
    columns = table(run_dir / "res.txt")
    if not np.allclose(columns["temp-sweep"], temps):
        heldop.fail("the resistor deck's temperatures differ from the npn deck's")
    return {name: columns[name] for name in ("r0", "r1a", "r1b", "r2")}


# Each temperature gets its own sweep from high current down. A two-axis
# sweep jumped from the top of one temperature's sweep to the bottom of the
# next, and under mismatch the npn model's thermal node went NaN there.
CORE_CONTROL = """.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(va) v(vb) v(vbg) v(vout) i(vqs)
+ @n.xcore.xm1c.nsg13_hv_pmos[ids] @n.xcore.xm2c.nsg13_hv_pmos[ids]
+ @n.xcore.xm3c.nsg13_hv_pmos[ids]
foreach t {temps}
  option temp=$t
  dc vsg {stop} {start} -{step}
  let vdiff = v(va) - v(vb)
  let i1 = @n.xcore.xm1c.nsg13_hv_pmos[ids]
  let i2 = @n.xcore.xm2c.nsg13_hv_pmos[ids]
  let i3 = @n.xcore.xm3c.nsg13_hv_pmos[ids]
  let qs = i(vqs)
  let buf = v(vout) - v(vbg)
  wrdata core_open_$t vdiff i1 i2 i3 qs buf
end
.endc
.end
"""


def opened_core(run_dir, header, netlist):
    """Mirror ratios, start-up draw, buffer offset and mirror gm at balance, against temperature."""
    start, stop, step = CORE_SWEEP
    temps = np.arange(TEMP_LOW, TEMP_HIGH + 1, CORE_TEMP_STEP, dtype=float)
    control = CORE_CONTROL.format(start=start, stop=stop, step=step,
                                  temps=" ".join(f"{t:g}" for t in temps))
    heldop.run(block_deck("core_open.sp", header, netlist, control), run_dir / "core_open_sweep.sp")
    count = int(round((stop - start) / step)) + 1
    result = {name: [] for name in model.CORE_KEYS}
    for temp in temps:
        block = table(run_dir / f"core_open_{temp:g}")
        if len(block["vdiff"]) != count:
            heldop.fail(f"core_open_{temp:g} holds {len(block['vdiff'])} points, the sweep has {count}")
        order = np.argsort(block[SWEEP_SCALE])
        block = {name: values[order] for name, values in block.items()}
        vsg, vdiff, i1 = block[SWEEP_SCALE], block["vdiff"], block["i1"]
        crossings = [j for j in range(count - 1)
                     if vdiff[j] * vdiff[j + 1] <= 0 and i1[j] > 0.5e-6 and vdiff[j] != vdiff[j + 1]]
        if not crossings:
            heldop.fail(f"va and vb do not cross with current in the mirror at {temp:g} C")
        j = crossings[-1]
        w = vdiff[j] / (vdiff[j] - vdiff[j + 1])

        def at(values):
            return values[j] + w * (values[j + 1] - values[j])

        result["mirror_m2"].append(at(block["i2"] / i1) - 1)
        result["mirror_m3"].append(at(block["i3"] / i1) - 1)
        result["qs_current"].append(at(block["qs"]))
        result["buffer_offset"].append(at(block["buf"]))
        result["mirror_gm"].append((i1[j + 1] - i1[j]) / (vsg[j + 1] - vsg[j]))
    return temps, {name: np.array(values) for name, values in result.items()}


def amplifier(run_dir, header, netlist, temps):
    """Offset at code 32 and trim at codes 0 and 63 from the offset deck, at each temperature."""
    result = {name: [] for name in model.AMPLIFIER_KEYS}
    for temp in temps:
        deck = block_deck("offset.sp", header_at(run_dir, header, temp), netlist)
        text = heldop.run(deck, run_dir / f"offset_{temp:g}.sp")
        values = echoed(text, ("vos_mv", "trim0_mv", "trim63_mv"), f"offset.sp at {temp:g} C")
        result["code32"].append(values["vos_mv"] * 1e-3)
        result["trim0"].append(values["trim0_mv"] * 1e-3)
        result["trim63"].append(values["trim63_mv"] * 1e-3)
    return {name: np.array(values) for name, values in result.items()}


def fit(run_dir, header, netlist, corner, temp):
    temps, currents, vbe = npn_units(run_dir, header, netlist)
    resistances = resistors(run_dir, header, netlist, temps)
    core_temps, core = opened_core(run_dir, header, netlist)
    amplifier_temps = np.array(sorted({float(TEMP_LOW), float(round(temp)), float(TEMP_HIGH)}))
    offsets = amplifier(run_dir, header, netlist, amplifier_temps)
    parameters = model.Parameters(corner, float(round(temp)), temps, currents, vbe,
                                  core_temps=core_temps, amplifier_temps=amplifier_temps,
                                  **resistances, **core, **offsets)
    path = run_dir / "model_parameters.json"
    path.write_text(parameters.to_json())
    return model.load(path)


# -----------------------------------------------------------------------------
# transistors
# -----------------------------------------------------------------------------

def transistor_drift(run_dir, header, netlist, temp):
    """Period mean of the held, calibrated circuit from -40 to 125 C, static DEM states."""
    code, nodeset = held_sweep.calibrate(run_dir, header, netlist)
    states = held_sweep.state_curves(run_dir, header, netlist, code, nodeset, "temp",
                                     round(temp), (TEMP_LOW, TEMP_HIGH))
    grid, means, _, _ = held_sweep.period_means(states)
    return code, np.array(grid, dtype=float), np.array(means)


def child_cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


# -----------------------------------------------------------------------------
# bench
# -----------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--blocks", action="store_true",
                        help="block decks and the model's prediction only")
    args = parser.parse_args()
    run_dir, header, netlist = heldop.environment()
    corner = os.environ.get("SIGNOFF_CORNER", "")
    temp = float(os.environ["SIGNOFF_TEMP"])
    idle, _ = heldop.idle_netlist(run_dir, netlist)

    fit_start = child_cpu_seconds()
    fitted = fit(run_dir, header, idle, corner, temp)
    code, after = fitted.after_calibration()
    before = fitted.before_calibration()
    k = fitted.cal_index
    print(f"model_code = {code}")
    print(f"model_residual_mv = {fitted.residual(code) * 1e3:.4f}")
    print(f"model_gain = {fitted.gain(code)[k]:.4f}")
    print(f"model_before_mv = {before[k] * 1e3:.4f}")
    print(f"model_after_mv = {after[k] * 1e3:.4f}")
    for t in (TEMP_LOW, TEMP_HIGH):
        j = int(np.argmin(np.abs(fitted.temps - t)))
        print(f"model_at_{t:+.0f}_mv = {after[j] * 1e3:.4f}".replace("+", "p").replace("-", "m"))
    print(f"model_tc_ppm = {measure.box_drift_ppm(list(fitted.temps), list(after)):.3f}")
    print(f"blocks_cpu_s = {child_cpu_seconds() - fit_start:.1f}")
    if args.blocks:
        return

    drift_start = child_cpu_seconds()
    code_transistors, grid, measured = transistor_drift(run_dir, header, idle, temp)
    print(f"code = {code_transistors}")
    own = np.interp(grid, fitted.temps, after)
    same = np.interp(grid, fitted.temps, fitted.output(code_transistors))
    for t in sorted({TEMP_LOW, round(temp), TEMP_HIGH}):
        j = int(np.argmin(np.abs(grid - t)))
        label = f"{t:+.0f}".replace("+", "p").replace("-", "m")
        print(f"transistors_at_{label}_mv = {measured[j] * 1e3:.4f}")
        print(f"model_own_code_at_{label}_mv = {own[j] * 1e3:.4f}")
    print(f"transistor_cpu_s = {child_cpu_seconds() - drift_start:.1f}")
    worst, where = model.largest_difference(grid, same, measured)
    print(f"err_same_code_mv = {worst * 1e3:.4f}")
    print(f"err_same_code_at_c = {where:g}")
    worst, where = model.largest_difference(grid, own, measured)
    print(f"worst_at_c = {where:g}")
    print(f"err_mv = {worst * 1e3:.4f}")


if __name__ == "__main__":
    main()
