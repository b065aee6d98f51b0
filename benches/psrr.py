#!/usr/bin/env python3
# =============================================================================
# psrr.py  Supply rejection to the far end of the route
# =============================================================================
"""Command bench: rejection from VDDA to vref at 100 kHz, code held.

Code 31 is the code that the system bench finds at tt; the rejection is
taken at that code and DEM state 0. Besides the figures, the bench prints
the transfer from VDDA to each node of the supply path at 1 kHz and
100 kHz. Nodes that should follow VDDA (pg, x, pcas) are given as their
difference from VDDA, the others as they are.
"""

import re

import heldop

CODE = 31

# name, expression, what it is
NODES = (
    ("pg",     "v(xtop.pg)-v(vdda)",         "mirror gate, from VDDA"),
    ("x",      "v(xtop.xea.x)-v(vdda)",      "amplifier first stage, from VDDA"),
    ("pcas",   "v(xtop.xcore.pcas)-v(vdda)", "cascode gate, from VDDA"),
    ("va",     "v(xtop.va)",                 "core, Q1 side"),
    ("vb",     "v(xtop.vb)",                 "core, Q2 side"),
    ("vbg",    "v(xtop.vbg)",                "reference before the buffer"),
    ("vout",   "v(xtop.vout)",               "buffer output"),
    ("vref",   "v(vref)",                    "far end of the route"),
)

SWEEP = """ac dec 10 10 10Meg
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


# -----------------------------------------------------------------------------
# Node table
# -----------------------------------------------------------------------------
def node_lines():
    lines = []
    for name, expression, _ in NODES:
        ratio = f"(({expression})/v(vdda))"
        lines.append(f"let node_{name}_mag = mag({ratio})")
        lines.append(f"let node_{name}_ph = 180/pi*cph({ratio})")
        for label, frequency in (("1k", "1k"), ("100k", "100k")):
            lines.append(f"let path_{name}_{label} = -1")
            lines.append(f"meas ac path_{name}_{label} find node_{name}_mag at={frequency}")
        lines.append(f"let path_{name}_ph = 0")
        lines.append(f"meas ac path_{name}_ph find node_{name}_ph at=100k")
        lines.append(f'echo "path {name} $&path_{name}_1k $&path_{name}_100k $&path_{name}_ph"')
    return "\n".join(lines)


def node_table(text):
    found = {}
    for line in text.splitlines():
        match = re.match(r"^path (\w+) (\S+) (\S+) (\S+)\s*$", line)
        if match:
            values = [float(v) for v in match.group(2, 3, 4)]
            if values[0] < 0 or values[1] < 0:
                heldop.fail(f"no transfer to {match.group(1)}")
            found[match.group(1)] = values
    missing = [name for name, _, _ in NODES if name not in found]
    if missing:
        heldop.fail(f"no transfer to {', '.join(missing)}")

    print()
    print("Transfer from VDDA, V/V (phase in degrees)")
    print(f"| {'node':<6} | {'1 kHz':>9} | {'100 kHz':>9} | {'phase':>7} | {'role':<34} |")
    print(f"|{'-' * 8}|{'-' * 11}|{'-' * 11}|{'-' * 9}|{'-' * 36}|")
    for name, _, about in NODES:
        low, high, phase = found[name]
        phase = (phase + 180) % 360 - 180
        print(f"| {name:<6} | {low:9.3g} | {high:9.3g} | {phase:7.1f} | {about:<34} |")


# -----------------------------------------------------------------------------
# Run
# -----------------------------------------------------------------------------
def main():
    text = heldop.held_analysis("psrr", CODE, f"{SWEEP}\n{node_lines()}", ["psrr_db", "psrr_1k_db"])
    node_table(text)


if __name__ == "__main__":
    main()
