#!/usr/bin/env python3
# =============================================================================
# noise.py  Output noise from 10 Hz to 100 kHz
# =============================================================================
"""Command bench: integrated output noise at vref, code held.

ngspice has no periodic noise analysis and its devices are silent in
transient, so the figure is an estimate from .noise with the DEM held in
state 0, not the noise of the clocked circuit. Besides the figure, the bench
prints each block's and each device's share of the integrated output noise.
"""

import math
import re

import heldop

CODE = 31
DEVICES_SHOWN = 20

# The 1 at the end asks for every noise generator separately; the integrated
# plot, current after the run, then holds each generator's output noise as
# onoise_total_<name>. Plot numbers shift with the operating points before,
# so the spectrum is reached as the previous plot rather than by name.
# KLU breaks .noise, so this deck keeps the default sparse solver.
CONTROL = """noise v(vref) vdda dec 20 10 100k 1
let vn_uvrms = onoise_total*1e6
echo "vn_uvrms = $&vn_uvrms"
print all
setplot previous
let f_check = frequency[40]
let en_1k_nv = onoise_spectrum[40]*1e9
let en_100k_nv = onoise_spectrum[60]*1e9
echo "f_check = $&f_check"
echo "en_1k_nv = $&en_1k_nv"
echo "en_100k_nv = $&en_100k_nv\""""

GENERATOR = re.compile(r"^onoise_total_(.+?)\s+=\s+([-+0-9.eE]+)\s*$")
FLICKER = ("flicker", "1/f", "1overf")


# -----------------------------------------------------------------------------
# Generators to devices
# -----------------------------------------------------------------------------
def generators(text):
    """Integrated output noise of each generator, in V rms, as printed."""
    found = {}
    for line in text.splitlines():
        match = GENERATOR.match(line.strip())
        if match:
            name, value = match.group(1).strip(), float(match.group(2))
            # A model may list one generator name twice; keep both.
            while name in found:
                name += "'"
            found[name] = value
    if not found:
        heldop.fail("the noise run printed no generator")
    return found


def devices(found):
    """Device -> (V^2 rms, flicker V^2) from the generators' own values.

    Every device also prints a line under its bare name. For the kit's OSDI
    devices (PSP, r3_cmc) ngspice-45 puts a value there that is not the
    device's sum, so each device is summed from its named generators and the
    bare line is used only when a device has no other.
    """
    bare = sorted((n for n in found if not n.endswith("'")), key=len, reverse=True)
    owner = {}
    for name in found:
        for device in bare:
            if name != device and name.startswith(device + "_"):
                owner[name] = device
                break
    result = {}
    for device in bare:
        parts = [n for n, d in owner.items() if d == device]
        if parts:
            power = sum(found[n] ** 2 for n in parts)
            flicker = sum(found[n] ** 2 for n in parts
                          if any(key in n.lower() for key in FLICKER))
        else:
            if device in owner:
                continue
            power = found[device] ** 2
            flicker = 0.0
        result[device] = (power, flicker)
    return result


def instance(device):
    """xtop.xcore.xm1 from n.xtop.xcore.xm1.nsg13_hv_pmos and the like."""
    parts = device.split(".")
    kind = parts[0]
    if len(parts) > 1 and len(kind) == 1:
        parts = parts[1:]
        # The kit wraps its OSDI devices (n) and the npn (q) in a subcircuit
        # whose inner device carries the model name.
        if kind in "nq" and len(parts) > 1:
            parts = parts[:-1]
    return ".".join(parts)


def block(name):
    parts = name.split(".")
    return ".".join(parts[:-1]) if len(parts) > 1 else "(bench)"


# -----------------------------------------------------------------------------
# Tables
# -----------------------------------------------------------------------------
def table(title, rows, total):
    print(f"{title}, integrated 10 Hz to 100 kHz, largest first")
    print(f"| {'source':<34} | {'uVrms':>8} | {'share %':>7} | {'1/f %':>6} |")
    print(f"|{'-' * 36}|{'-' * 10}|{'-' * 9}|{'-' * 8}|")
    for name, (power, flicker) in rows:
        if power <= 1e-6 * total:
            continue
        share = 100 * power / total
        low = 100 * flicker / power if power > 0 else 0.0
        print(f"| {name:<34} | {1e6 * math.sqrt(power):8.2f} | {share:7.2f} | {low:6.1f} |")
    print()


def report(text):
    found = generators(text)
    total_line = [l for l in text.splitlines() if l.startswith("vn_uvrms = ")]
    if not total_line:
        heldop.fail("no vn_uvrms in the noise run")
    total = (float(total_line[0].split("=")[1]) * 1e-6) ** 2

    per_device = {}
    for device, (power, flicker) in devices(found).items():
        name = instance(device)
        old = per_device.get(name, (0.0, 0.0))
        per_device[name] = (old[0] + power, old[1] + flicker)

    # The generators must add up to ngspice's own total, or the table lies.
    summed = sum(power for power, _ in per_device.values())
    if abs(summed / total - 1) > 0.02:
        heldop.fail(f"generators sum to {1e6 * math.sqrt(summed):.2f} uVrms, "
                    f"total is {1e6 * math.sqrt(total):.2f} uVrms")

    per_block = {}
    for name, (power, flicker) in per_device.items():
        old = per_block.get(block(name), (0.0, 0.0))
        per_block[block(name)] = (old[0] + power, old[1] + flicker)

    ranked = lambda table_rows: sorted(table_rows.items(), key=lambda r: -r[1][0])
    print()
    table("Output noise by block", ranked(per_block), total)
    table(f"Output noise by device, first {DEVICES_SHOWN}",
          ranked(per_device)[:DEVICES_SHOWN], total)


# -----------------------------------------------------------------------------
# Run
# -----------------------------------------------------------------------------
def main():
    text = heldop.held_analysis("noise", CODE, CONTROL, ["vn_uvrms", "en_1k_nv", "en_100k_nv"])
    check = [l for l in text.splitlines() if l.startswith("f_check = ")]
    if not check or abs(float(check[0].split("=")[1]) / 1e3 - 1) > 1e-3:
        heldop.fail("the spectrum's 1 kHz point is not at index 40")
    report(text)


if __name__ == "__main__":
    main()
