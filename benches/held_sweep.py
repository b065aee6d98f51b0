#!/usr/bin/env python3
# =============================================================================
# held_sweep.py  Calibrate, hold the code, chain DEM states in DC
# =============================================================================
"""Command bench for drift (temp) and line (vdda).

A transient of the whole circuit with its controller (the system bench's
circuit, stopped just after done) finds the code, and its node voltages at
the stop give the nodeset of the held circuit. With that code held, each of
the nine DEM states gets its operating point at the calibration temperature
and supply and is carried from there to every point of the axis by chained
operating points. The mean over the states at each point is the output
averaged over a rotation period, which gives the box drift and the line
change.

A static state carries the whole of one unit's mismatch, which the loop and
C_bg average in use, so the rotation itself comes from two transients with
the Q1 role rotating live, at both ends of the temperature range. Each gives
the half ripple (half the peak-to-peak over two whole periods) and the
difference between its mean and the mean of the static states, which
includes the switches' charge and the loop's response to the rotation.
Between the ends both are interpolated in temperature; the accuracy takes
the static mean at each temperature moved by that difference, with the half
ripple on either side.
"""

import argparse
import os
import re
import sys
from pathlib import Path

import heldop

sys.path.insert(0, str(heldop.ROOT))
from numbat_vref import measure  # noqa: E402

CAL_LIMIT_US = 250
CAL_AFTER_US = 0.9

TEMPS = (-40, -10, 27, 60, 95, 125)
TEMP_STEP = 15
SUPPLIES = (2.3, 2.9, 3.6)
SUPPLY_STEP = 0.1


def calibrate(run_dir, header, netlist):
    """Code found by the controller in a calibration transient, and the nodeset at its stop."""
    run_dir = Path(run_dir)
    preamble = f".include {header}\n.include {netlist}"
    deck = heldop.calibration_until_done(preamble, CAL_LIMIT_US, CAL_AFTER_US,
                                         heldop.controller(run_dir))
    text = heldop.run(deck, run_dir / "calibrate.sp")
    values = {}
    for name in ("cal_done", "cal_code", "cal_done_us"):
        match = re.search(rf"^{name} = (\S+)", text, re.MULTILINE)
        if not match:
            heldop.fail(f"no '{name}' in the calibration output")
        values[name] = float(match.group(1))
    if values["cal_done"] < 0.5:
        heldop.fail("done did not rise in the calibration transient")
    print(f"done_us = {values['cal_done_us']:.3f}")
    nodeset = heldop.node_file(run_dir / "calibrate.ic", heldop.floating_nets(netlist),
                               heldop.system_to_held)
    return int(round(values["cal_code"])), nodeset


def axis_points(axis, start, ends):
    """Points of the axis from end to end, with the start and the shown points."""
    low, high = min(ends), max(ends)
    if axis == "temp":
        count = round((high - low) / TEMP_STEP)
        points = {round(low + TEMP_STEP * k) for k in range(count + 1)}
        points |= {t for t in TEMPS if low <= t <= high} | {round(start), high}
    else:
        count = round((high - low) / SUPPLY_STEP)
        points = {round(low + SUPPLY_STEP * k, 2) for k in range(count + 1)}
        points |= {s for s in SUPPLIES if low <= s <= high} | {round(start, 2), high}
    return sorted(points)


def state_curves(run_dir, header, netlist, code, nodeset, axis, start, ends, keep=()):
    """{state: ({axis value: vref}, None)} for the nine DEM states.

    The node voltages of DEM state 0 at the points in keep are kept for
    heldop.state_nodeset.
    """
    run_dir = Path(run_dir)
    starts = heldop.walk_states(run_dir, header, netlist, code, nodeset)
    points = axis_points(axis, start, ends)
    return {state: (heldop.held_points(run_dir, header, netlist, code, state, starts[state],
                                       axis, start, points, keep if state == 0 else ()), None)
            for state in range(heldop.DEM_STATES)}


def period_means(states):
    """Axis points, and the mean, lowest and highest state at each."""
    grid = sorted(states[0][0])
    for values, _ in states.values():
        if sorted(values) != grid:
            heldop.fail("the DEM states were taken at different points")
    means = [sum(values[x] for values, _ in states.values()) / len(states) for x in grid]
    lows = [min(values[x] for values, _ in states.values()) for x in grid]
    highs = [max(values[x] for values, _ in states.values()) for x in grid]
    return grid, means, lows, highs


def label(temp):
    return f"{temp:+.0f}".replace("+", "p").replace("-", "m")


def rotation(run_dir, header, netlist, code, grid, means, ends):
    """Shift and half ripple of the live rotation at both temperature ends."""
    result = {}
    for temp in ends:
        nodeset = heldop.state_nodeset(run_dir, netlist, 0, temp)
        live = heldop.live_rotation(run_dir, header, netlist, code, nodeset, temp, label(temp))
        static = means[grid.index(temp)]
        shift = live["vmean"] - static
        half = (live["vhigh"] - live["vlow"]) / 2
        name = label(temp)
        print(f"rotating_{name}_mv = {live['vmean'] * 1e3:.4f} (from {live['vlow'] * 1e3:.4f} "
              f"to {live['vhigh'] * 1e3:.4f}, static mean {static * 1e3:.4f})")
        print(f"rotation_shift_{name}_mv = {shift * 1e3:.4f}")
        print(f"ripple_{name}_mv = {half * 1e3:.4f}")
        print(f"period_step_{name}_uv = {(live['vsecond'] - live['vfirst']) * 1e6:.2f}")
        result[temp] = (shift, half)
    return result


def between(table, temp):
    """Linear interpolation in temperature between the two ends of table."""
    low, high = min(table), max(table)
    weight = (temp - low) / (high - low)
    return tuple(a + weight * (b - a) for a, b in zip(table[low], table[high]))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("sweep", choices=["temp", "vdda"])
    args = parser.parse_args()
    run_dir, header, netlist = heldop.environment()
    vdd = float(os.environ["SIGNOFF_VDD"])
    temp = float(os.environ["SIGNOFF_TEMP"])

    # dummy units out, for the calibration and the held points alike
    idle, dropped = heldop.idle_netlist(run_dir, netlist)
    print(f"idle_units_left_out = {dropped}")

    begin = heldop.cpu_seconds()
    code, nodeset = calibrate(run_dir, header, idle)
    print(f"code = {code}")
    print(f"calibration_cpu_s = {heldop.cpu_seconds() - begin:.1f}")

    if args.sweep == "temp":
        axis, start, shown = "temp", round(temp), TEMPS
    else:
        axis, start, shown = "vdda", round(vdd, 2), SUPPLIES
    ends = (min(shown), max(shown))

    begin = heldop.cpu_seconds()
    states = state_curves(run_dir, header, idle, code, nodeset, axis, start, ends,
                          keep=ends if axis == "temp" else ())
    grid, means, lows, highs = period_means(states)
    print(f"held_points_cpu_s = {heldop.cpu_seconds() - begin:.1f}")

    if axis == "vdda":
        for x in shown:
            k = grid.index(round(x, 2))
            print(f"point {x:g} = {means[k] * 1e3:.4f} (static states from {lows[k] * 1e3:.4f} "
                  f"to {highs[k] * 1e3:.4f})")
        print(f"dv_mv = {measure.line_change_mv(grid, means):.4f}")
        return

    begin = heldop.cpu_seconds()
    live = rotation(run_dir, header, idle, code, grid, means, ends)
    print(f"rotation_cpu_s = {heldop.cpu_seconds() - begin:.1f}")

    rotating, instants = [], []
    for x, mean in zip(grid, means):
        shift, half = between(live, x)
        rotating.append(mean + shift)
        instants += [mean + shift - half, mean + shift + half]
    for x in shown:
        k = grid.index(x)
        print(f"point {x:g} = {rotating[k] * 1e3:.4f} (static mean {means[k] * 1e3:.4f}, states from "
              f"{lows[k] * 1e3:.4f} to {highs[k] * 1e3:.4f})")
    for x in (-40, 27, 125):
        print(f"held_{label(x)}_mv = {rotating[grid.index(x)] * 1e3:.4f}")
    print(f"ripple_mv = {max(half for _, half in live.values()) * 1e3:.4f}")
    print(f"err_pct = {measure.worst_error_pct(instants):.4f}")
    print(f"tc_ppm = {measure.box_drift_ppm(grid, rotating):.3f}")


if __name__ == "__main__":
    main()
