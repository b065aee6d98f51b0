#!/usr/bin/env python3
# =============================================================================
# model_yield.py  Monte Carlo yield and sensitivities on the model
# =============================================================================
"""Yield of 10,000 dies on the model at each corner, its speed against one
transistor drift run, and its sensitivities against the core on transistors.

Writes doc/yield.md from the parameter files of `signoff sim ...
model_blocks` runs: the nominal one at each corner and its mismatch samples.
Speed and sensitivities are taken at the first corner given.
"""

import argparse
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from numbat_vref import model, montecarlo  # noqa: E402

SIGNOFF = os.environ.get("SIGNOFF", "signoff")
CONFIG = "signoff/vref.toml"
MOVE_PCT = 1.0
MOVE_MV = 1.0


def fail(message):
    sys.exit(f"model_yield.py: {message}")


def child_cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


# -----------------------------------------------------------------------------
# parameter files of the block runs
# -----------------------------------------------------------------------------

def nominal_run(folder, corner):
    path = ROOT / folder / "spec" / "model_blocks" / corner
    if not (path / "model_parameters.json").is_file():
        fail(f"no nominal parameter file in {path}")
    return path


def sample_runs(folder, corner):
    paths = sorted((ROOT / folder / "spec" / "model_blocks").glob(f"{corner}_sample_*"),
                   key=lambda p: int(p.name.rsplit("_", 1)[1]))
    found = [p for p in paths if (p / "model_parameters.json").is_file()]
    return found, [p for p in paths if p not in found]


@dataclass
class CornerResult:
    corner: str
    nominal: model.Model
    spread: montecarlo.Spread
    samples: list
    missing: list
    dies: montecarlo.Dies
    figures: dict


# -----------------------------------------------------------------------------
# transistor drift, timed
# -----------------------------------------------------------------------------

def transistor_drift(out, corner):
    command = [SIGNOFF, "sim", CONFIG, "drift", "--corner", corner, "--samples", "0", "--out", out]
    cpu, wall = child_cpu_seconds(), time.time()
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    cpu, wall = child_cpu_seconds() - cpu, time.time() - wall
    text = result.stdout + result.stderr
    return " ".join(command), cpu, wall, result.returncode, text.strip().splitlines()


# -----------------------------------------------------------------------------
# sensitivities against the core on transistors
# -----------------------------------------------------------------------------

MOVED_CONTROL = """.control
set num_threads=1
save v(va) v(vb) v(vbg) v(vout) v(xcore.vbg_r2) i(v.xcore.vr2)
+ @n.xcore.xm1c.nsg13_hv_pmos[ids] @n.xcore.xm2c.nsg13_hv_pmos[ids]
+ @n.xcore.xm3c.nsg13_hv_pmos[ids]
dc vsg 1.1 1.4 1m
let vdiff = v(va) - v(vb)
let i1 = @n.xcore.xm1c.nsg13_hv_pmos[ids]
let ratio2 = @n.xcore.xm2c.nsg13_hv_pmos[ids] / i1
let ratio3 = @n.xcore.xm3c.nsg13_hv_pmos[ids] / i1
let r2 = v(xcore.vbg_r2) / i(v.xcore.vr2)
let r2x = (v(vbg) - v(xcore.vbg_r2)) / i(v.xcore.vr2)
let vsg_at = -1
meas dc vsg_at when vdiff={error} cross=last
let vbg_at = 0
let ratio2_at = 0
let ratio3_at = 0
let r2_at = 0
let r2x_at = 0
meas dc vbg_at find v(vbg) at=vsg_at
meas dc ratio2_at find ratio2 at=vsg_at
meas dc ratio3_at find ratio3 at=vsg_at
meas dc r2_at find r2 at=vsg_at
meas dc r2x_at find r2x at=vsg_at
echo "vsg_at = $&vsg_at"
echo "vbg_at = $&vbg_at"
echo "ratio2_at = $&ratio2_at"
echo "ratio3_at = $&ratio3_at"
echo "r2_at = $&r2_at"
echo "r2x_at = $&r2x_at"
.endc
.end
"""

# R2 gets a short rppd piece in series, read through a zero-volt source, so
# the move is known exactly whatever the piece's end resistance.
R2_PIECE = ("xres va vb vq2 vbg vssa vref_rarray",
            "xres va vb vq2 vbg_r2 vssa vref_rarray\n"
            "vr2 vbg_x vbg_r2 0\n"
            "xr2x vbg vbg_x vssa rppd w=1u l={length}u b=0")


def moved_core(folder, name, widths=(), r2_length=0.0):
    """Copy of vref_core.spice with mirror widths scaled and R2 lengthened."""
    text = (ROOT / "spice" / "vref_core.spice").read_text()
    for device in widths:
        pattern = rf"^({device} .*? w=)([0-9.]+)u"
        scale = lambda match: f"{match.group(1)}{float(match.group(2)) * (1 + MOVE_PCT / 100):.4g}u"
        text, count = re.subn(pattern, scale, text, count=1, flags=re.MULTILINE)
        if count != 1:
            fail(f"no device {device} with a width in um in vref_core.spice")
    old, new = R2_PIECE
    if old not in text:
        fail("no resistor array instance in vref_core.spice")
    length = r2_length if r2_length > 0 else 0.5
    text = text.replace(old, new.format(length=length))
    if r2_length <= 0:
        text = text.replace("xr2x vbg vbg_x vssa rppd w=1u l=0.5u b=0", "rr2x vbg vbg_x 1e-3")
    path = Path(folder) / f"vref_core_{name}.spice"
    path.write_text(text)
    return path


def core_point(folder, header, netlist, core_file, name, error=0.0):
    deck = (ROOT / "benches" / "core_open.sp").read_text()
    title, body = deck.split("\n", 1)
    body = body.replace("$ROOT/spice/vref_core.spice", str(core_file)).replace("$ROOT", str(ROOT))
    body = body.split(".control")[0] + MOVED_CONTROL.format(error=error)
    path = Path(folder) / f"sense_{name}.sp"
    path.write_text(f"{title}\n.include {header}\n.include {netlist}\n{body}")
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    path.with_suffix(".log").write_text(result.stdout + result.stderr)
    values = {}
    for key in ("vsg_at", "vbg_at", "ratio2_at", "ratio3_at", "r2_at", "r2x_at"):
        match = re.search(rf"^{key} = (\S+)", result.stdout, re.MULTILINE)
        if result.returncode != 0 or not match:
            fail(f"no {key} from {path.name}, see its log")
        values[key] = float(match.group(1))
    if values["vsg_at"] <= 0:
        fail(f"{path.name} found no balance point")
    return values


def sensitivities(nominal, folder, run):
    """Model against transistor core for each moved term, at the calibration temperature."""
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(run.parent.parent.parent / "spice" / ".spiceinit", folder / ".spiceinit")
    header, netlist = run / "header.spice", run / "cells_idle.spice"
    slope = nominal.sensitivities()
    base_core = moved_core(folder, "base")
    base = core_point(folder, header, netlist, base_core, "base")
    rows = []

    moved = core_point(folder, header, netlist, moved_core(folder, "m2", ("xm2a",)), "m2")
    change = (moved["ratio2_at"] - base["ratio2_at"]) * 100
    rows.append(("M2 widths +1 %", f"M2/M1 {change:+.3f} %", slope["mirror_m2_per_pct"] * change,
                 moved["vbg_at"] - base["vbg_at"]))

    moved = core_point(folder, header, netlist, moved_core(folder, "m3", ("xm3a",)), "m3")
    change = (moved["ratio3_at"] - base["ratio3_at"]) * 100
    rows.append(("M3 widths +1 %", f"M3/M1 {change:+.3f} %", slope["mirror_m3_per_pct"] * change,
                 moved["vbg_at"] - base["vbg_at"]))

    length = 17.4 * 31 * MOVE_PCT / 100
    moved = core_point(folder, header, netlist, moved_core(folder, "r2", r2_length=length), "r2")
    change = moved["r2x_at"] / moved["r2_at"] * 100
    rows.append((f"R2 + rppd 1u x {length:.2f}u", f"R2 {change:+.3f} %", slope["r2_per_pct"] * change,
                 moved["vbg_at"] - base["vbg_at"]))

    moved = core_point(folder, header, netlist, base_core, "error", MOVE_MV * 1e-3)
    rows.append(("va - vb held at +1 mV", "E +1.000 mV", slope["amplifier_per_mv"] * MOVE_MV,
                 moved["vbg_at"] - base["vbg_at"]))
    return rows


# -----------------------------------------------------------------------------
# report
# -----------------------------------------------------------------------------

def spread_rows(spread):
    return {
        "unit_area": ("npn unit saturation current, ln", f"{spread.unit_area:.4f}", "model_npn.sp"),
        "r0": ("R0/R1a, relative", f"{spread.r0 * 100:.4f} %", "model_res.sp"),
        "r1b": ("R1b/R1a, relative", f"{spread.r1b * 100:.4f} %", "model_res.sp"),
        "r2": ("R2/R1a, relative", f"{spread.r2 * 100:.4f} %", "model_res.sp"),
        "mirror_m2": ("M2/M1", f"{spread.mirror_m2 * 100:.4f} %", "core_open.sp"),
        "mirror_m3": ("M3/M1", f"{spread.mirror_m3 * 100:.4f} %", "core_open.sp"),
        "buffer_offset": ("buffer offset", f"{spread.buffer_offset * 1e3:.4f} mV", "core_open.sp"),
        "amplifier": ("amplifier offset at code 32", f"{spread.amplifier * 1e3:.4f} mV", "offset.sp"),
        "comparator": ("comparator offset at the amplifier input", "0 (not drawn)", "none"),
    }


def yield_section(number, result, nominal_folder, samples_folder):
    figures, nominal = result.figures, result.nominal
    k = nominal.cal_index
    return [
        f"### 2.{number} {result.corner}",
        "",
        f"The table below was made from the nominal run in `{nominal_folder}` and the",
        f"{len(result.samples)} mismatch samples in `{samples_folder}` (`signoff sim {CONFIG}",
        f"model_blocks --corner {result.corner}`). {figures['dies']:,} dies were drawn with seed 1,",
        f"each calibrated by the controller's search at {nominal.temps[k]:g} C and solved as the",
        f"period mean of the nine DEM states every {montecarlo.TEMP_STEP} K from -40 to 125 C.",
        "",
        "| figure | limit | within | mean | 3 sigma | worst |",
        "|---|---|---|---|---|---|",
        f"| largest error from 600 mV | {montecarlo.ACCURACY_PCT} % | {figures['within_accuracy'] * 100:.2f} % "
        f"| {figures['error_pct_mean']:.3f} % | {figures['error_pct_3sigma']:.3f} % | {figures['error_pct_worst']:.3f} % |",
        f"| box drift | {montecarlo.DRIFT_PPM:g} ppm/C | {figures['within_drift'] * 100:.2f} % "
        f"| {figures['drift_ppm_mean']:.2f} ppm/C | {figures['drift_ppm_3sigma']:.2f} ppm/C | {figures['drift_ppm_worst']:.2f} ppm/C |",
        "",
        f"Both rows hold on {figures['within_both'] * 100:.2f} % of the dies. The mean output over",
        f"temperature is {figures['output_mean_mv']:.3f} mV with a 3-sigma spread of",
        f"{figures['output_3sigma_mv']:.3f} mV, and the codes run from {figures['code_min']} to {figures['code_max']}.",
        "",
    ]


def report(path, command, results, folders, drift, rows):
    drift_command, drift_cpu, drift_wall, drift_code, drift_lines = drift
    first = results[0]
    k = first.nominal.cal_index
    corners = [result.corner for result in results]
    drift_state = "completed" if drift_code == 0 else f"stopped (exit {drift_code})"
    lines = [
        "# numbat-vref yield on the model",
        "",
        f"Generated by `benches/model_yield.py` (`make yield`); do not edit. Every figure",
        "below comes from the model of errors and noise (`numbat_vref/model.py`) fitted",
        "to block decks at each corner (schematic blocks with the extracted `vref_qarray`,",
        "`vref_rarray`, `vref_pair` and `vref_route`), except where a row says transistors.",
        "",
        "## 1. Mismatch spreads",
        "",
        "The spreads below are the sample standard deviations of the mismatch samples",
        f"of the block decks (`signoff sim {CONFIG} model_blocks --corner C --samples N`),",
        "read at each corner's calibration temperature ("
        + ", ".join(f"{r.nominal.temps[r.nominal.cal_index]:g} C at {r.corner}" for r in results)
        + "). Unit areas",
        "are measured against the mean of their own array. The comparator's offset is",
        "not drawn.",
        "",
        "| term | " + " | ".join(f"{c} ({len(r.samples)} samples)" for c, r in zip(corners, results))
        + " | block deck |",
        "|---|" + "---|" * len(results) + "---|",
    ]
    tables = [spread_rows(result.spread) for result in results]
    for key, (label, _, deck) in tables[0].items():
        lines.append(f"| {label} | " + " | ".join(table[key][1] for table in tables) + f" | {deck} |")
    missing = [(result.corner, folder) for result in results for folder in result.missing]
    if missing:
        lines += ["", "The samples below gave no parameter file and are left out of the spreads.", "",
                  "| sample | last line of its run |", "|---|---|"]
        for corner, folder in missing:
            log = folder / "command.log"
            last = log.read_text().strip().splitlines()[-1:] if log.exists() else []
            reason = last[0].replace(str(ROOT) + "/", "") if last else "no log"
            lines.append(f"| {folder.name} | {reason} |")
    lines += [
        "",
        "## 2. Yield",
        "",
        "Row 1 is judged on the worst instant; the model gives the period mean, so the",
        "rotation ripple is not in the figures below. The search leaves the residue",
        "within half a step either side, since the DAC's half leg moves from the",
        "search side to the run side at release.",
        "",
    ]
    for number, result in enumerate(results, start=1):
        lines += yield_section(number, result, *folders)
    lines += [
        "## 3. Speed",
        "",
        "Both runs below were made in the same `benches/model_yield.py` run on this machine.",
        "",
        "| run | CPU time | wall time | result |",
        "|---|---|---|---|",
        f"| {first.figures['dies']:,} dies on the model at {first.corner} | {first.dies.cpu_s:.1f} s | — | as above |",
        f"| one transistor drift at {first.corner} (`{drift_command}`) | {drift_cpu:.1f} s | {drift_wall:.1f} s | {drift_state} |",
        "",
        f"One die on the model costs {first.dies.cpu_s / first.figures['dies'] * 1e3:.2f} ms against"
        f" {drift_cpu:.0f} s for one transistor drift.",
    ]
    if drift_code != 0:
        lines += ["", "The transistor drift's last lines:", "", "```"] + drift_lines[-4:] + ["```"]
    lines += [
        "",
        "## 4. Sensitivities",
        "",
        f"Each term below was moved in a copy of `vref_core.spice` (or held apart at the",
        f"amplifier input) and the core was run on transistors with its loop opened at",
        f"pg (`core_open.sp`, balance at va - vb = E), at {first.corner} and {first.nominal.temps[k]:g} C.",
        "The model column is the model's own sensitivity times the move that the same",
        "run measured.",
        "",
        "| move | measured | model | transistors |",
        "|---|---|---|---|",
    ]
    lines += [f"| {name} | {measured} | {model_v * 1e3:+.3f} mV | {transistor_v * 1e3:+.3f} mV |"
              for name, measured, model_v, transistor_v in rows]
    lines += ["", f"Command: `{command}`.", ""]
    path.write_text("\n".join(lines))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--nominal", required=True, help="signoff output folder of the nominal model_blocks runs")
    parser.add_argument("--samples", required=True, help="signoff output folder of their mismatch samples")
    parser.add_argument("--corner", nargs="+", default=["tt"])
    parser.add_argument("--dies", type=int, default=10000)
    parser.add_argument("--work", default="build/yield")
    parser.add_argument("--report", default="doc/yield.md")
    args = parser.parse_args()

    results = []
    for corner in args.corner:
        nominal = model.load(nominal_run(args.nominal, corner) / "model_parameters.json")
        found, missing = sample_runs(args.samples, corner)
        samples = [model.load(p / "model_parameters.json") for p in found]
        spread = montecarlo.spread_from_samples(samples)
        for name, value in spread.rows():
            print(f"{corner} sigma {name} = {value:.6g}")
        dies = montecarlo.run(nominal, spread, args.dies)
        figures = montecarlo.summary(dies)
        for name, value in figures.items():
            print(f"{corner} {name} = {value}")
        print(f"{corner} model_cpu_s = {dies.cpu_s:.2f}")
        results.append(CornerResult(corner, nominal, spread, samples, missing, dies, figures))

    first = args.corner[0]
    drift = transistor_drift(str(Path(args.work) / "drift"), first)
    print(f"transistor_cpu_s = {drift[1]:.1f} (exit {drift[3]})")

    rows = sensitivities(results[0].nominal, ROOT / args.work / "sense", nominal_run(args.nominal, first))
    for name, measured, model_v, transistor_v in rows:
        print(f"{name}: {measured}, model {model_v * 1e3:+.3f} mV, transistors {transistor_v * 1e3:+.3f} mV")

    command = " ".join(["python3", "benches/model_yield.py"] + sys.argv[1:])
    report(ROOT / args.report, command, results, (args.nominal, args.samples), drift, rows)


if __name__ == "__main__":
    main()
