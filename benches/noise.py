#!/usr/bin/env python3
# =============================================================================
# noise.py  Output noise from 10 Hz to 100 kHz
# =============================================================================
"""Command bench: integrated output noise at vref, code held.

ngspice has no periodic noise analysis and its devices are silent in
transient, so the figure is an estimate from .noise with the DEM held in
state 0, not the noise of the clocked circuit.
"""

import heldop

CODE = 31


def main():
    run_dir, header, netlist = heldop.environment()
    top = heldop.analog_top()
    nodeset = heldop.settle(run_dir, header, netlist, CODE, top)
    deck = f"""* noise at the held code
{heldop.held_circuit(header, netlist, CODE, vdda_ac="ac 1")}
{top}
{nodeset}
.control
set num_threads=1
{heldop.OPERATING_POINT}
* KLU breaks .noise; the default sparse solver is kept.
noise v(vref) vdda dec 20 10 100k
setplot noise2
let vn_uvrms = onoise_total*1e6
echo "vn_uvrms = $&vn_uvrms"
.endc
.end
"""
    text = heldop.run(deck, run_dir / "noise.sp")
    heldop.figures(text, ["vn_uvrms", "vref_op_mv"])


if __name__ == "__main__":
    main()
