#!/usr/bin/env python3
# ============================================================================
# run.py  Stock ORFS flow of vref_sar at slow and fast corners
# ============================================================================
import os
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from numbat_vref import flow_reports  # noqa: E402

FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT_LIB = PDK_ROOT / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "lib"


def main():
    # run folder outside the source tree
    base = Path(os.environ["SIGNOFF_DIR"]) if "SIGNOFF_DIR" in os.environ else ROOT / "build"
    work = (base / "flow").resolve()
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)

    # stock flow to the final report
    command = [
        "make", "-C", str(FLOW_HOME),
        f"DESIGN_CONFIG={ROOT / 'flow' / 'config.mk'}",
        f"WORK_HOME={work}",
        f"PROJECT_ROOT={ROOT}",
        f"KIT_LIB={KIT_LIB}",
        f"NUM_CORES={os.environ.get('NUM_CORES', '2')}",
        "finish",
    ]
    start = time.time()
    with open(work / "flow.log", "w") as log:
        result = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT)
    usage = os.times()
    cpu_s = usage.children_user + usage.children_system
    print(f"flow: {time.time() - start:.0f} s wall, {cpu_s:.0f} s CPU, log {work / 'flow.log'}")
    if result.returncode != 0:
        sys.exit(f"flow: make finish failed with {result.returncode}, see {work / 'flow.log'}")

    # figures, worst over both corners
    run = Path("ihp-sg13g2") / "vref_sar" / "base"
    try:
        summary = flow_reports.summarise(work / "reports" / run, work / "logs" / run)
    except flow_reports.FlowReportError as error:
        sys.exit(f"flow: {error}")
    for corner, (setup, hold) in summary.corners.items():
        print(f"corner {corner}: setup {setup:.3f} ns, hold {hold:.3f} ns")
    print(f"route drc {summary.route_drc}, antenna {summary.antenna}, "
          f"slew {summary.slew}, capacitance {summary.capacitance}, fanout {summary.fanout}")
    print(f"violations = {summary.violations}")
    print(f"setup_slack_ns = {summary.setup_slack_ns:.3f}")
    print(f"hold_slack_ns = {summary.hold_slack_ns:.3f}")


if __name__ == "__main__":
    main()
