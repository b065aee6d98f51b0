#!/usr/bin/env python3
# =============================================================================
# cal_check.py  Calibration with forced amplifier offsets
# =============================================================================
"""Runs the whole circuit with its controller while a voltage source with
10 kohm in series sits at the inverting gate of the amplifier's input pair,
and compares the final code with the ideal one. The forced source adds to
the amplifier's own offset; the ideal code is the code found with no forced
offset plus the forced offset over the DAC step (0.499 mV, from the offset
bench). Writes doc/cal-check.md.

Usage: python3 benches/cal_check.py [--corner tt|ss_cold|ff_hot ...]
"""

import argparse
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import heldop

ROOT = Path(__file__).resolve().parent.parent
MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/models"
OFFSETS_MV = (0.0, 1.3, 3.1, -1.6, -2.6)
STEP_MV = 0.499
STOP_US = 175
LEAVES = ("vref_qarray", "vref_rarray", "vref_dac", "vref_cmp", "vref_buf",
          "vref_startup", "vref_lsup", "vref_route")

# corner: process, res/cap/hbt, temperature, VDDA, VDDL
CORNERS = {
    "tt":      ("tt", "typ", 27, 3.3, 1.2),
    "ss_cold": ("ss", "wcs", -40, 2.3, 1.08),
    "ff_hot":  ("ff", "bcs", 125, 3.6, 1.32),
}


def header(corner):
    process, passive, temp, vdd, vddl = CORNERS[corner]
    return f"""* corner {corner}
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
    deck.write_text(heldop.calibration_deck(preamble, STOP_US))
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=work, capture_output=True,
                            text=True, env=dict(os.environ, PDK="ihp-sg13g2"))
    (work / f"cal_{name}.log").write_text(result.stdout + result.stderr)
    done = re.search(r"^cal_done = (\S+)", result.stdout, re.MULTILINE)
    code = re.search(r"^cal_code = (\S+)", result.stdout, re.MULTILINE)
    if result.returncode != 0 or not done or not code or float(done.group(1)) < 0.5:
        return None
    return int(round(float(code.group(1))))


def main():
    parser = argparse.ArgumentParser(description=__doc__,
                                     formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--corner", nargs="+", default=["tt"], choices=sorted(CORNERS))
    parser.add_argument("--jobs", type=int, default=5)
    args = parser.parse_args()
    work = ROOT / "build" / "cal_check"
    work.mkdir(parents=True, exist_ok=True)
    spiceinit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
    (work / ".spiceinit").write_text(spiceinit.read_text())

    rows = []
    failures = 0
    for corner in args.corner:
        with ThreadPoolExecutor(max_workers=args.jobs) as pool:
            codes = list(pool.map(lambda mv: run_case(corner, mv, work), OFFSETS_MV))
        base = codes[0]
        for offset_mv, code in zip(OFFSETS_MV, codes):
            if code is None or base is None:
                rows.append((corner, offset_mv, "-", "-", "no code (run failed or done low)"))
                failures += 1
                continue
            ideal = round(base + offset_mv / STEP_MV)
            verdict = "pass" if abs(code - ideal) <= 1 else "FAIL"
            failures += verdict != "pass"
            rows.append((corner, offset_mv, ideal, code, verdict))

    lines = ["# numbat-vref calibration check", "",
             "The table below comes from `make cal-check` (benches/cal_check.py): the whole",
             "circuit as schematic, with its controller, and a forced offset source with",
             "10 kohm in series at the inverting gates of the amplifier's input pair. The",
             "ideal code is the code found with no forced offset plus the forced offset over",
             f"the DAC step of {STEP_MV} mV; a code within one of it passes.", "",
             "| corner | forced offset (mV) | ideal code | final code | result |",
             "|---|---|---|---|---|"]
    for corner, offset_mv, ideal, code, verdict in rows:
        lines.append(f"| {corner} | {offset_mv:+.1f} | {ideal} | {code} | {verdict} |")
    lines += ["", f"Corners run: {', '.join(args.corner)}. Corners not listed were not run.", ""]
    (ROOT / "doc" / "cal-check.md").write_text("\n".join(lines))
    print("\n".join(lines))
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
