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

# KLU breaks .noise; the noise deck keeps the default sparse solver.
CONTROL = """noise v(vref) vdda dec 20 10 100k
setplot noise2
let vn_uvrms = onoise_total*1e6
echo "vn_uvrms = $&vn_uvrms\""""

if __name__ == "__main__":
    heldop.held_analysis("noise", CODE, CONTROL, ["vn_uvrms"])
