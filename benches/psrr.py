#!/usr/bin/env python3
# =============================================================================
# psrr.py  Supply rejection to the far end of the route
# =============================================================================
"""Command bench: rejection from VDDA to vref at 100 kHz, code held.

Code 31 is the code that the system bench finds at tt; the rejection is
taken at that code and DEM state 0.
"""

import heldop

CODE = 31

CONTROL = """ac dec 10 10 10Meg
let rej = -db(v(vref)/v(vdda))
let psrr_db = -1
let psrr_1k_db = -1
meas ac psrr_db find rej at=100k
meas ac psrr_1k_db find rej at=1k

* A failed measure keeps its starting value of -1.
if psrr_db eq -1
  echo "error: no rejection at 100 kHz"
  quit 1
end
echo "psrr_db = $&psrr_db"
echo "psrr_1k_db = $&psrr_1k_db\""""

if __name__ == "__main__":
    heldop.held_analysis("psrr", CODE, CONTROL, ["psrr_db", "psrr_1k_db"])
