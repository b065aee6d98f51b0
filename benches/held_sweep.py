#!/usr/bin/env python3
# =============================================================================
# held_sweep.py  Calibrate, hold the code, sweep DEM states in DC
# =============================================================================
"""Command bench for drift (temp) and line (vdda).

A transient of the whole circuit with its controller (the system bench's
circuit, stopped after done) finds the code, and its last node voltages give
the nodeset of the held circuit. With that code held, each of the nine DEM
states gets its operating point at the calibration temperature and supply
and is swept from there in DC to both ends of the axis. The mean over the
states at each point is the output averaged over a rotation period, which
gives the box drift and the line change.

A static state carries the whole of one unit's mismatch, which the loop and
C_bg average in use, so the ripple comes from a transient with the Q1 role
rotating live at the calibration temperature: half its peak-to-peak over
two periods. Its mean differs from the mean of the static states by the
switches' charge and the loop's response to the rotation; the accuracy
takes the static mean at each temperature moved by that difference, with
the half ripple on either side.
"""

import argparse
import os
import re
import sys

import heldop

sys.path.insert(0, str(heldop.ROOT))
from numbat_vref import measure  # noqa: E402

CAL_STOP_US = 175
STATE_US = 1


def calibrate(run_dir, header, netlist):
    """Code found by the controller in a calibration transient, and the nodeset at its end."""
    deck = heldop.calibration_deck(f".include {header}\n.include {netlist}", CAL_STOP_US, STATE_US)
    text = heldop.run(deck, run_dir / "calibrate.sp")
    values = {}
    for name in ("cal_done", "cal_code"):
        match = re.search(rf"^{name} = (\S+)", text, re.MULTILINE)
        if not match:
            heldop.fail(f"no '{name}' in the calibration output")
        values[name] = float(match.group(1))
    if values["cal_done"] < 0.5:
        heldop.fail("done did not rise in the calibration transient")
    nodeset = heldop.nodesets(run_dir / "calibrate.raw", heldop.floating_nets(netlist),
                              heldop.system_to_held)
    return int(round(values["cal_code"])), nodeset


def state_curves(run_dir, header, netlist, code, nodeset, axis, start, ends):
    """{state: ({axis value: vref}, op nodeset at start)} for the nine DEM states."""
    starts = heldop.walk_states(run_dir, header, netlist, code, nodeset)
    return {state: heldop.held_state_sweep(run_dir, header, netlist, code, state, starts[state],
                                           axis, start, ends)
            for state in range(heldop.DEM_STATES)}


def period_means(states):
    """Axis points, and the mean, lowest and highest state at each."""
    grid = sorted(states[0][0])
    for values, _ in states.values():
        if sorted(values) != grid:
            heldop.fail("the DEM states were swept over different points")
    means = [sum(values[x] for values, _ in states.values()) / len(states) for x in grid]
    lows = [min(values[x] for values, _ in states.values()) for x in grid]
    highs = [max(values[x] for values, _ in states.values()) for x in grid]
    return grid, means, lows, highs


TEMPS = (-40, -10, 27, 60, 95, 125)
SUPPLIES = (2.3, 2.9, 3.6)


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

    code, nodeset = calibrate(run_dir, header, idle)
    print(f"code = {code}")

    if args.sweep == "temp":
        axis, start, shown = "temp", round(temp), TEMPS
    else:
        axis, start, shown = "vdda", round(vdd, 2), SUPPLIES
    ends = (min(shown), max(shown))

    states = state_curves(run_dir, header, idle, code, nodeset, axis, start, ends)
    grid, means, lows, highs = period_means(states)
    for x in shown:
        k = grid.index(round(x) if axis == "temp" else round(x, 2))
        print(f"point {x:g} = {means[k] * 1e3:.4f} (static states from {lows[k] * 1e3:.4f} to {highs[k] * 1e3:.4f})")

    if axis == "temp":
        live_mean, live_low, live_high = heldop.live_rotation(run_dir, header, idle, code, states[0][1])
        half = (live_high - live_low) / 2
        k = grid.index(start)
        print(f"rotating_mv = {live_mean * 1e3:.4f} (from {live_low * 1e3:.4f} to {live_high * 1e3:.4f}, "
              f"static mean {means[k] * 1e3:.4f})")
        print(f"ripple_mv = {half * 1e3:.4f}")
        shift = live_mean - means[k]
        print(f"rotation_shift_mv = {shift * 1e3:.4f}")
        instants = [m + shift - half for m in means] + [m + shift + half for m in means]
        print(f"err_pct = {measure.worst_error_pct(instants):.4f}")
        print(f"tc_ppm = {measure.box_drift_ppm(grid, means):.3f}")
    else:
        print(f"dv_mv = {measure.line_change_mv(grid, means):.4f}")


if __name__ == "__main__":
    main()
