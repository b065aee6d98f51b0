#!/usr/bin/env python3
# =============================================================================
# review_cases.py  Whole-circuit cases of the design review
# =============================================================================
"""Runs the design review's whole-circuit cases on the schematic and writes
doc/review-cases.md. They are too long for CI and run from `make review`.

  r1   drift at tt on one mismatch die, rotation stopped in state 0 beside
       the period mean
  r2   code found at -40 C, output read at 125 C, beside the code found at 125 C
  r6   system at tt with the amplifier's run capacitor ten times larger
  r13  startup (1 ms ramp) at tt with +12 mV planted at the amplifier's input

Usage: python3 benches/review_cases.py [r1 r2 r6 r13] [--jobs N]
"""

import argparse
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import cal_check
import held_sweep
import heldop

sys.path.insert(0, str(heldop.ROOT))
from numbat_vref import measure  # noqa: E402

ROOT = heldop.ROOT
WORK = ROOT / "build" / "review"
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
TEMPS = (-40, 27, 125)
PLANTED_MV = 12.0


def leaves(work, pair=None):
    """Header-free include lines of the leaf cells, the pair optionally replaced."""
    lines = []
    for name in cal_check.LEAVES + ("vref_pair",):
        path = ROOT / "spice" / f"{name}.spice"
        if name == "vref_pair" and pair is not None:
            path = pair
        lines.append(f".include {path}")
    return "\n".join(lines)


def whole_deck(bench, corner, work, pair=None, ea=None, temp=None):
    text = (ROOT / "benches" / bench).read_text()
    text = text.replace("$ROOT", str(ROOT)).replace("$PDK_ROOT", PDK_ROOT)
    if ea is not None:
        text = text.replace(str(ROOT / "spice" / "vref_ea.spice"), str(ea))
    title, body = text.split("\n", 1)
    header = cal_check.header(corner)
    if temp is not None:
        header = re.sub(r"^\.temp .*$", f".temp {temp}", header, flags=re.MULTILINE)
    return f"{title}\n{header}\n{leaves(work, pair)}\n{body}"


def ngspice(deck, path):
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=path.parent, capture_output=True,
                            text=True, env=dict(os.environ, PDK="ihp-sg13g2"))
    path.with_suffix(".log").write_text(result.stdout + result.stderr)
    return result.returncode, result.stdout


def figures(text, names):
    values = {}
    for name in names:
        match = re.search(rf"^{name} = (\S+)", text, re.MULTILINE)
        values[name] = float(match.group(1)) if match else None
    return values


def case_r6(work):
    ea = work / "vref_ea_big_cc.spice"
    text = (ROOT / "spice" / "vref_ea.spice").read_text()
    if text.count("w=63u l=63u") != 4:
        sys.exit("review_cases: the four run capacitors of vref_ea were not found")
    ea.write_text(text.replace("w=63u l=63u", "w=199u l=199u"))
    code, out = ngspice(whole_deck("system.sp", "tt", work, ea=ea), work / "r6_system.sp")
    values = figures(out, ["vref_mv", "t_settle_us", "t_done_us", "code"])
    if code != 0 or values["vref_mv"] is None:
        return [("r6", "system at tt, run capacitor 240 pF (ten times)", "run failed, see build/review/r6_system.log")]
    return [("r6", "system at tt, run capacitor 240 pF (ten times)",
             f"{values['vref_mv']:.2f} mV, settled at {values['t_settle_us']:.1f} us, "
             f"done at {values['t_done_us']:.1f} us, code {values['code']:.0f}")]


def case_r13(work):
    pair = work / "pair_planted.spice"
    pair.write_text(cal_check.forced_pair(PLANTED_MV))
    code, out = ngspice(whole_deck("startup.sp", "tt", work, pair=pair), work / "r13_startup.sp")
    values = figures(out, ["vref_mv", "t_done_us"])
    if code != 0 or values["vref_mv"] is None:
        return [("r13", f"startup at tt, 1 ms ramp, +{PLANTED_MV:.0f} mV planted", "run failed, see build/review/r13_startup.log")]
    return [("r13", f"startup at tt, 1 ms ramp, +{PLANTED_MV:.0f} mV planted",
             f"{values['vref_mv']:.2f} mV, done at {values['t_done_us']:.1f} us")]


def held_files(work, corner, temp=None):
    header = work / f"header_{corner}.spice"
    text = cal_check.header(corner)
    if temp is not None:
        text = re.sub(r"^\.temp .*$", f".temp {temp}", text, flags=re.MULTILINE)
        header = work / f"header_{corner}_{temp}.spice"
    header.write_text(text)
    netlist = work / "leaves.spice"
    netlist.write_text(leaves(work) + "\n")
    return header, netlist


def state_curves(run, header, netlist, start):
    """Code found at the header's temperature, and the DEM states' curves."""
    code, nodeset = held_sweep.calibrate(run, str(header), str(netlist))
    states = held_sweep.state_curves(run, str(header), str(netlist), code, nodeset, "temp",
                                     start, (min(TEMPS), max(TEMPS)))
    return code, states


def case_r2(work):
    rows = []
    for label, temp in (("code found at -40 C", -40), ("code found at 125 C", 125)):
        run = work / f"r2_{temp}"
        run.mkdir(exist_ok=True)
        (run / ".spiceinit").write_text((work / ".spiceinit").read_text())
        header, netlist = held_files(run, "tt", temp)
        code, states = state_curves(run, header, netlist, temp)
        grid, means, lows, highs = held_sweep.period_means(states)
        k = grid.index(125)
        rows.append(("r2", f"tt, output at 125 C, {label} ({code})",
                     f"{means[k] * 1e3:.2f} mV, period mean of the static states "
                     f"(from {lows[k] * 1e3:.2f} to {highs[k] * 1e3:.2f})"))
    return rows


MISMATCH_SEED = 8


def case_r1(work):
    run = work / "r1"
    run.mkdir(exist_ok=True)
    (run / ".spiceinit").write_text((work / ".spiceinit").read_text())
    header, netlist = held_files(run, "tt")

    # one die of the kit's mismatch models, so that the units differ
    text = header.read_text()
    for name in ("mos_tt", "res_typ", "cap_typ", "hbt_typ"):
        text = re.sub(rf"\b{name}$", f"{name}_mismatch", text, flags=re.MULTILINE)
    if text.count("_mismatch") != 5:
        sys.exit("review_cases: the corner libraries of the header were not found")
    header.write_text(f"{text}.option seed={MISMATCH_SEED}\n")
    code, states = state_curves(run, header, netlist, 27)
    grid, means, _, _ = held_sweep.period_means(states)
    stopped = [states[0][0][t] for t in grid]
    rows = []
    for label, curve in (("period mean of the nine states", means), ("stopped in state 0", stopped)):
        shown = [curve[grid.index(t)] for t in TEMPS]
        rows.append(("r1", f"drift at tt, mismatch seed {MISMATCH_SEED}, code {code}, {label}",
                     f"worst error {measure.worst_error_pct(curve):.3f} %, "
                     f"box drift {measure.box_drift_ppm(grid, curve):.1f} ppm/C, "
                     + ", ".join(f"{t} C {m * 1e3:.2f} mV" for t, m in zip(TEMPS, shown))))
    return rows


CASES = {"r1": case_r1, "r2": case_r2, "r6": case_r6, "r13": case_r13}


def run_case(name):
    """One case's rows; a held-point failure ends that case alone."""
    try:
        return CASES[name](WORK)
    except SystemExit as stop:
        # The record is committed, so the message names the run folder
        # relative to the checkout and no path of the machine it ran on.
        message = str(stop).replace(f"{ROOT}/", "")
        return [(name, "see build/review", f"run failed: {message}")]


def main():
    parser = argparse.ArgumentParser(description=__doc__,
                                     formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("cases", nargs="*", help=f"cases to run, of {', '.join(CASES)} (default: all)")
    parser.add_argument("--jobs", type=int, default=4)
    args = parser.parse_args()
    unknown = [name for name in args.cases if name not in CASES]
    if unknown:
        parser.error(f"unknown case {', '.join(unknown)}")
    WORK.mkdir(parents=True, exist_ok=True)
    spiceinit = Path(PDK_ROOT) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
    (WORK / ".spiceinit").write_text(spiceinit.read_text())

    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        results = list(pool.map(run_case, args.cases or list(CASES)))

    lines = ["# numbat-vref design review cases", "",
             "The cases below come from `make review` (benches/review_cases.py): whole-circuit",
             "runs of the schematic at tt with the controller, outside CI. Cases not listed",
             "were not run in this record.", "",
             "| case | run | result |", "|---|---|---|"]
    for rows in results:
        for case, run, result in rows:
            lines.append(f"| {case} | {run} | {result} |")
    lines.append("")
    (ROOT / "doc" / "review-cases.md").write_text("\n".join(lines))
    print("\n".join(lines))


if __name__ == "__main__":
    main()
