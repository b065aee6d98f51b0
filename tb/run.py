#!/usr/bin/env python3
# ============================================================================
# run.py  Icarus benches of the controller, self-check and reset
# ============================================================================
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "rtl" / "vref_sar.sv", ROOT / "tb" / "vref_analog.sv"]
FIGURE = re.compile(r"^\s*([a-z_]+)\s*=\s*(\S+)\s*$")

# bench top, figure it prints
BENCHES = (
    ("vref_sar_tb", "failures"),
    ("vref_sar_reset_tb", "x_outputs"),
)


def run_bench(top, figure, work):
    """Compile and run one bench; returns its figure or exits non-zero."""
    image = work / f"{top}.vvp"
    compile_run = subprocess.run(
        ["iverilog", "-g2012", "-Wall", "-s", top, "-o", str(image),
         *map(str, SOURCES), str(ROOT / "tb" / f"{top}.sv")],
        capture_output=True, text=True)
    sys.stdout.write(compile_run.stdout + compile_run.stderr)
    if compile_run.returncode != 0:
        sys.exit(f"logic: {top} did not compile")

    result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True,
                            cwd=work, timeout=600)
    values = []
    for line in (result.stdout + result.stderr).splitlines():
        match = FIGURE.match(line)
        if match:
            if match.group(1) != figure:
                sys.exit(f"logic: {top} printed an unknown figure '{line.strip()}'")
            values.append(match.group(2))
        else:
            print(line)
    if result.returncode != 0:
        sys.exit(f"logic: {top} stopped with {result.returncode}")
    if len(values) != 1 or not values[0].isdigit():
        sys.exit(f"logic: {top} printed {figure} {len(values)} times ({values})")
    if top == "vref_sar_reset_tb" and "did not reach done: 0" not in result.stdout:
        sys.exit("logic: a reset scenario did not reach done, so its outputs were not all seen")
    return int(values[0])


def main():
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            sys.exit(f"logic: {tool} is not on PATH")

    # run folder outside the source tree
    base = Path(os.environ["SIGNOFF_DIR"]) if "SIGNOFF_DIR" in os.environ else ROOT / "build"
    work = (base / "logic").resolve()
    work.mkdir(parents=True, exist_ok=True)

    figures = {figure: run_bench(top, figure, work) for top, figure in BENCHES}
    for figure, value in figures.items():
        print(f"{figure} = {value}")


if __name__ == "__main__":
    main()
