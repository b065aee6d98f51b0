#!/usr/bin/env python3
# =============================================================================
# startup.py  Whole circuit on a 1 ms supply ramp
# =============================================================================
"""Command bench: runs benches/startup.sp with the run's header and netlist.

The deck's controller is copied into the run folder under a lowercase name,
because ngspice lowercases the d_cosim path (design note 47).
"""

import os
import re

import heldop

FIGURES = ["vref_mv", "t_done_us"]
TRAN = "tran 50n 1.05m 0 200n"


def deck_text(run_dir, header, netlist):
    title, body = (heldop.ROOT / "benches" / "startup.sp").read_text().split("\n", 1)

    # controller copied into the run folder, under a lowercase name
    controller = heldop.controller(run_dir)
    body, count = re.subn(r'sim_args=\["\$ROOT/[^"]+"\]', f'sim_args=["{controller}"]', body)
    if count != 1:
        heldop.fail("startup.sp holds no single d_cosim model with sim_args under $ROOT")
    if body.count(TRAN) != 1:
        heldop.fail(f"startup.sp holds no single '{TRAN}' line")
    body = body.replace("$ROOT", str(heldop.ROOT))
    body = body.replace("$PDK_ROOT", os.environ.get("PDK_ROOT", "/opt/pdk"))
    return f"{title}\n.include {header}\n.include {netlist}\n{body}"


def main():
    run_dir, header, netlist = heldop.environment()
    deck = deck_text(run_dir, header, netlist)

    text = heldop.run(deck, run_dir / "startup.sp")
    heldop.figures(text, FIGURES)


if __name__ == "__main__":
    main()
