#!/usr/bin/env python3
# =============================================================================
# held_sweep.py  Calibrate, hold the code, sweep DEM states in DC
# =============================================================================
"""Command bench for drift (temp) and line (vdda).

A transient of the whole circuit with its controller (the system bench's
circuit, stopped after done) finds the code. With that code held, each point
of the sweep starts from the operating point found by op from the point
before, or, for the first point and where op fails, powers the circuit up
from zero at its own temperature or supply and releases calibration as the
controller does. It runs with the Q1 role rotating live every microsecond,
settles for two rotation periods and reads two more. The period mean gives
the box drift and the line change; the accuracy is the worst instant over the read periods, and the ripple (half
the peak-to-peak over those periods, at the worst point) is printed beside
it. The live periods hold the switches' charge injection at each handover,
which static DC states would miss.
"""

import argparse
import os
import re
import sys

import heldop

sys.path.insert(0, str(heldop.ROOT))
from numbat_vref import measure  # noqa: E402

CAL_STOP_US = 175


def calibrate(run_dir, header, netlist):
    deck = heldop.calibration_deck(f".include {header}\n.include {netlist}", CAL_STOP_US)
    text = heldop.run(deck, run_dir / "calibrate.sp")
    values = {}
    for name in ("cal_done", "cal_code"):
        match = re.search(rf"^{name} = (\S+)", text, re.MULTILINE)
        if not match:
            heldop.fail(f"no '{name}' in the calibration output")
        values[name] = float(match.group(1))
    if values["cal_done"] < 0.5:
        heldop.fail("done did not rise in the calibration transient")
    return int(round(values["cal_code"]))


TEMPS = (-40, -10, 27, 60, 95, 125)
SUPPLIES = (2.3, 2.9, 3.6)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("sweep", choices=["temp", "vdda"])
    args = parser.parse_args()
    run_dir, header, netlist = heldop.environment()
    vdd = float(os.environ["SIGNOFF_VDD"])
    temp = float(os.environ["SIGNOFF_TEMP"])

    code = calibrate(run_dir, header, netlist)
    print(f"code = {code}")

    axis = list(TEMPS) if args.sweep == "temp" else list(SUPPLIES)
    means, extremes, ripples = [], [], []
    nodeset = None
    for index, value in enumerate(axis):
        where = {"temp": value} if args.sweep == "temp" else {"supply": value}
        mean, low, high, nodeset, start = heldop.rotating_point(
            run_dir, f"point{index}", header, netlist, code, nodeset, **where)
        print(f"point{index} starts from {start}")
        means.append(mean)
        extremes += [low, high]
        ripples.append((high - low) / 2)
        print(f"point{index} = {mean * 1e3:.4f} (from {low * 1e3:.4f} to {high * 1e3:.4f})")

    print(f"ripple_mv = {max(ripples) * 1e3:.4f}")
    if args.sweep == "temp":
        print(f"err_pct = {measure.worst_error_pct(extremes):.4f}")
        print(f"tc_ppm = {measure.box_drift_ppm(axis, means):.3f}")
    else:
        print(f"dv_mv = {measure.line_change_mv(axis, means):.4f}")


if __name__ == "__main__":
    main()
