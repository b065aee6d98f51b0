#!/usr/bin/env python3
# =============================================================================
# held_sweep.py  Calibrate, hold the code, sweep DEM states in DC
# =============================================================================
"""Command bench for drift (temp) and line (vdda).

A transient of the whole circuit with its controller (the system bench's
circuit, stopped after done) finds the code. At each point of temperature or
VDDA the analog top is then powered up again with that code held, released,
and run with the Q1 role rotating live every microsecond; the output is
averaged over four whole rotation periods. The average over live periods
holds the switches' charge injection at each handover, which static DC
states would miss. ngspice's DC search loses the operating point of this
circuit, so no point rests on a DC sweep.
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


TEMPS = (-40, -15, 10, 27, 50, 75, 100, 125)
SUPPLIES = (2.3, 2.6, 2.9, 3.3, 3.6)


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
    output = []
    for index, value in enumerate(axis):
        if args.sweep == "temp":
            output.append(heldop.rotating_output(run_dir, f"point{index}", header,
                                                 netlist, code, temp=value))
        else:
            output.append(heldop.rotating_output(run_dir, f"point{index}", header,
                                                 netlist, code, supply=value))
        print(f"point{index} = {output[-1] * 1e3:.4f}")
    average = output

    if args.sweep == "temp":
        print(f"err_pct = {measure.worst_error_pct(average):.4f}")
        print(f"tc_ppm = {measure.box_drift_ppm(axis, average):.3f}")
    else:
        print(f"dv_mv = {measure.line_change_mv(axis, average):.4f}")


if __name__ == "__main__":
    main()
