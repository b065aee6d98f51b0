#!/usr/bin/env python3
# =============================================================================
# cal_check.py  Calibration with forced amplifier offsets
# =============================================================================
"""Runs the whole circuit with its controller while a voltage source with
10 kohm in series sits at the inverting gate of the amplifier's input pair,
and compares the final code with the ideal one. The forced source adds to
the amplifier's own offset; the ideal code is the code found with no forced
offset plus the forced offset over the DAC step at the run's own bias.
The residue is va - vb in run, averaged over two rotation periods, and must
lie within half a step either side of zero. Writes doc/cal-check.md.

Usage: python3 benches/cal_check.py [--corner tt|ss_cold|ff_hot ...]
"""

import argparse
import os
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import heldop

ROOT = Path(__file__).resolve().parent.parent
MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/models"
OFFSETS_MV = (0.0, 1.3, 3.1, -1.6, -2.6, 14.0, -14.0)
STEP_MV = 0.499
UNIT_A = 4e-6
STOP_US = 200
WINDOW_US = 18
SETTLE_US = 12
LEAVES = ("vref_qarray", "vref_rarray", "vref_dac", "vref_cmp", "vref_buf",
          "vref_startup", "vref_lsup", "vref_route")

# corner: process, res/cap/hbt, temperature, VDDA, VDDL
CORNERS = {
    "tt":      ("tt", "typ", 27, 3.3, 1.2),
    "ss_cold": ("ss", "wcs", -40, 2.3, 1.08),
    "ff_hot":  ("ff", "bcs", 125, 3.6, 1.32),
}


def solver_options():
    """The one solver setting of every simulation, from [spice] options."""
    with open(ROOT / "signoff" / "vref.toml", "rb") as handle:
        options = tomllib.load(handle).get("spice", {}).get("options", "")
    return f".option {options}" if options else ""


def header(corner):
    process, passive, temp, vdd, vddl = CORNERS[corner]
    return f"""* corner {corner}
{solver_options()}
.lib {MODELS}/cornerMOSlv.lib mos_{process}
.lib {MODELS}/cornerMOShv.lib mos_{process}
.lib {MODELS}/cornerRES.lib res_{passive}
.lib {MODELS}/cornerCAP.lib cap_{passive}
.lib {MODELS}/cornerHBT.lib hbt_{passive}
.lib {MODELS}/cornerDIO.lib dio_{process}
.temp {temp}
.param vdd={vdd}
.param vddl={vddl}
"""


def forced_pair(offset_mv):
    """vref_pair with the forced source and its 10 kohm at the inverting gates."""
    text = (ROOT / "spice" / "vref_pair.spice").read_text()
    text = re.sub(r"^(xhn\d\s+\S+\s+)inn\b", r"\1inn_forced", text, flags=re.MULTILINE)
    if text.count("inn_forced") != 2:
        sys.exit("cal_check: the inverting half-devices of vref_pair were not found")
    return text.replace(".ends vref_pair", f"""vforce inn_source inn dc {offset_mv}m
rforce inn_source inn_forced 10k
.ends vref_pair""")


def run_case(corner, offset_mv, work):
    leaves = "\n".join(f".include {ROOT}/spice/{name}.spice" for name in LEAVES)
    name = f"{corner}_{offset_mv:+.1f}".replace(".", "p")
    pair = work / f"pair_{name}.spice"
    pair.write_text(forced_pair(offset_mv))
    deck = work / f"cal_{name}.sp"
    preamble = f"{header(corner)}\n{leaves}\n.include {pair}"
    controller = heldop.controller(work)
    deck.write_text(residue_deck(heldop.calibration_deck(preamble, STOP_US, controller_path=controller)))
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=work, capture_output=True,
                            text=True, env=dict(os.environ, PDK="ihp-sg13g2"))
    (work / f"cal_{name}.log").write_text(result.stdout + result.stderr)
    if heldop.FATAL.search(result.stdout + result.stderr):
        heldop.fail(f"the controller did not load in cal_{name}.sp, see cal_{name}.log")
    done = re.search(r"^cal_done = (\S+)", result.stdout, re.MULTILINE)
    code = re.search(r"^cal_code = (\S+)", result.stdout, re.MULTILINE)
    vsg = re.search(r"^cal_vsg = (\S+)", result.stdout, re.MULTILINE)
    end = re.search(r"^cal_end_us = (\S+)", result.stdout, re.MULTILINE)
    residue = re.search(r"^cal_residue_mv = (\S+)", result.stdout, re.MULTILINE)
    done_us = re.search(r"^cal_done_us = (\S+)", result.stdout, re.MULTILINE)
    if not done or not code or not vsg or not end or float(done.group(1)) < 0.5:
        return None
    # done latches the code, so a transient that stops after done still ends
    # in the final code; the stop is noted beside it and the residue is not read.
    note = ""
    residue_mv = None
    if float(end.group(1)) < STOP_US - 0.5:
        note = f"transient stopped at {float(end.group(1)):.1f} us, after done"
    elif not residue or not done_us or float(residue.group(1)) > 1e8:
        note = "residue measure did not run"
    elif float(done_us.group(1)) > STOP_US - WINDOW_US - SETTLE_US:
        note = f"done at {float(done_us.group(1)):.1f} us leaves no settled run window"
    else:
        residue_mv = float(residue.group(1))
    return int(round(float(code.group(1)))), float(vsg.group(1)), note, residue_mv


def residue_deck(deck):
    """Adds va - vb over the last two rotation periods and the time of done."""
    keep = "save v(done) "
    if keep not in deck or "\nlet n = length(time) - 1\n" not in deck:
        sys.exit("cal_check: the calibration deck has no save line or end index to extend")
    deck = deck.replace(keep, "save v(xtop.xana.va) v(xtop.xana.vb) v(done) ", 1)
    return deck.replace("\nlet n = length(time) - 1\n", f"""
let n = length(time) - 1
let residue = 1e9
let done_at = 1e9
let vin = v(xtop.xana.va) - v(xtop.xana.vb)
meas tran residue avg vin from={STOP_US - WINDOW_US}u to={STOP_US}u
meas tran done_at when v(done)=0.5 rise=1
let cal_residue_mv = residue*1000
let cal_done_us = done_at*1e6
echo "cal_residue_mv = $&cal_residue_mv"
echo "cal_done_us = $&cal_done_us"
""", 1)


def trim_step(corner, vsg, work):
    """DAC step at the run's own bias: the step scales with Rs times the unit current.

    The offset bench finds STEP_MV at tt with a 4 uA unit and the tt Rs; the
    real core sets its unit current through R0 and R1, so each corner's step
    is rescaled by its own Rs times the unit current at the run's Vsg.
    """
    deck = work / f"step_{corner}.sp"
    deck.write_text(f"""* unit current and Rs at the corner
{header(corner)}
vdda vdda 0 {{vdd}}
vpg  pg   0 {{vdd - {vsg}}}
vd   d    0 0.7
xm   d pg vdda vdda sg13_hv_pmos w=8u l=8u ng=1
vr   r    0 1
xr   r 0 0 rppd w=2u l=91.4u b=0
.control
op
let unit = i(vd)
let rs = -1/i(vr)
echo "unit = $&unit"
echo "rs = $&rs"
.endc
.end
""")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=work, capture_output=True,
                            text=True, env=dict(os.environ, PDK="ihp-sg13g2"))
    unit = re.search(r"^unit = (\S+)", result.stdout, re.MULTILINE)
    rs = re.search(r"^rs = (\S+)", result.stdout, re.MULTILINE)
    if not unit or not rs:
        sys.exit(f"cal_check: no unit current or Rs from {deck}")
    return float(unit.group(1)), float(rs.group(1))


def main():
    parser = argparse.ArgumentParser(description=__doc__,
                                     formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--corner", nargs="+", default=["tt"], choices=sorted(CORNERS))
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--offsets", nargs="+", type=float, default=list(OFFSETS_MV[1:]),
                        help="forced offsets in mV; 0 is always run first as the base")
    args = parser.parse_args()
    work = ROOT / "build" / "cal_check"
    work.mkdir(parents=True, exist_ok=True)
    spiceinit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
    (work / ".spiceinit").write_text(spiceinit.read_text())

    offsets = [0.0] + [mv for mv in args.offsets if mv != 0.0]
    rs_tt = trim_step("tt", 1.2, work)[1]
    cases = [(corner, mv) for corner in args.corner for mv in offsets]
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        finished = dict(zip(cases, pool.map(lambda case: run_case(*case, work), cases)))
    rows = []
    failures = 0
    for corner in args.corner:
        results = [finished[(corner, mv)] for mv in offsets]
        if results[0] is None:
            for offset_mv in offsets:
                rows.append((corner, offset_mv, "-", "-", "-", "-", "no base code (run failed or done low)"))
                failures += 1
            continue
        base, vsg = results[0][0], results[0][1]
        unit, rs = trim_step(corner, vsg, work)
        step = STEP_MV * unit * rs / (UNIT_A * rs_tt)
        for offset_mv, result in zip(offsets, results):
            if result is None:
                rows.append((corner, offset_mv, "-", "-", f"{step:.3f}", "-", "no code (run failed or done low)"))
                failures += 1
                continue
            code, note, residue_mv = result[0], result[2], result[3]
            ideal = round(base + offset_mv / step)
            centred = residue_mv is not None and abs(residue_mv) <= step / 2
            verdict = "pass" if abs(code - ideal) <= 1 and centred else "FAIL"
            failures += verdict != "pass"
            if note:
                verdict += f" ({note})"
            shown = "-" if residue_mv is None else f"{residue_mv:+.3f}"
            rows.append((corner, offset_mv, ideal, code, f"{step:.3f}", shown, verdict))

    lines = ["# numbat-vref calibration check", "",
             "The table below comes from `make cal-check` (benches/cal_check.py): the whole",
             "circuit as schematic, with its controller, and a forced offset source with",
             "10 kohm in series at the inverting gates of the amplifier's input pair. The",
             "ideal code is the code found with no forced offset plus the forced offset over",
             f"the DAC step. The step is the offset bench's {STEP_MV} mV (tt, 4 uA unit)",
             "scaled by Rs times the unit current that the run itself settles to at its",
             "corner, since the trim is Rs times the DAC current.", "",
             f"The residue is va - vb in run, averaged over the last {WINDOW_US} us of a {STOP_US} us",
             "transient (two rotation periods). The search keeps the highest code left on",
             "the cmp = 0 side, and the DAC's half leg moves the run trim half a step",
             "beyond it, so the residue must lie within half a step of zero. A case passes",
             "when its code is within one of the ideal code and its residue is within half",
             "a step.", "",
             "| corner | forced offset (mV) | ideal code | final code | step (mV) | residue (mV) | result |",
             "|---|---|---|---|---|---|---|"]
    for corner, offset_mv, ideal, code, step, residue, verdict in rows:
        lines.append(f"| {corner} | {offset_mv:+.1f} | {ideal} | {code} | {step} | {residue} | {verdict} |")
    lines += ["", f"Corners run: {', '.join(args.corner)}. Corners not listed were not run.", ""]
    (ROOT / "doc" / "cal-check.md").write_text("\n".join(lines))
    print("\n".join(lines))
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
