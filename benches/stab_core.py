#!/usr/bin/env python3
# =============================================================================
# stab_core.py  Core loop gain, Middlebrook probe at pg
# =============================================================================
"""Command bench: loop gain of the amplifier around the core after release.

The loop is broken at pg between the amplifier's output switches and run
capacitors (pg_ea) and everything else on pg (C_pg, the mirror gates, the
amplifier's own tail and reference, the other blocks). A voltage
and a current injection in turn give Tv and Ti, and
T = (Tv*Ti - 1)/(Tv + Ti + 2). T is positive at DC for negative feedback.
"""

import re

import heldop

CODE = 31

PROBE = """.param sv=1 si=0
vprobe pg pg_ea dc 0 ac {sv}
iprobe 0 pg_ea dc 0 ac {si}
"""


def probed_ea():
    """vref_ea with its output switches and run capacitors on a port pg_ea.

    The Miller loop stays whole on the amplifier's side, while the tail and
    the reference, biased from pg, stay on the core's side. With them on the
    amplifier's side, their own loop through pg_ea stayed closed in the
    opened network and gave it a right-half-plane pole at ss_cold (loop gain
    below zero at DC).
    """
    text = (heldop.ROOT / "spice" / "vref_ea.spice").read_text()
    body = text.split(".subckt vref_ea", 1)[1].split(".ends vref_ea", 1)[0]
    lines = body.split("\n")
    moved = 0
    for k, line in enumerate(lines):
        fields = line.split()
        if fields and fields[0] in ("xsw_on", "xsw_op") and fields[3] == "pg":
            fields[3] = "pg_ea"
        elif fields and fields[0].startswith("xcc_run") and fields[1] == "pg":
            fields[1] = "pg_ea"
        else:
            continue
        lines[k] = " ".join(fields)
        moved += 1
    if moved != 6:
        heldop.fail("vref_ea holds no two output switches and four run capacitors on pg")
    count = 1 + next(k for k, line in enumerate(lines[1:]) if not line.startswith("+"))
    ports, rest = "\n".join(lines[:count]), "\n".join(lines[count:])
    return f".subckt vref_ea_probe{ports.rstrip()} pg_ea\n{rest}.ends vref_ea_probe\n"


def probed_analog():
    """vref_analog with the probed amplifier, and pg and pg_ea as ports.

    Everything else, the wire loads and the instance order (which sets the
    mismatch draws) included, is vref_analog's own.
    """
    text = (heldop.ROOT / "spice" / "vref_analog.spice").read_text()
    body = text.split(".subckt vref_analog", 1)[1].split(".ends vref_analog", 1)[0]
    lines = body.split("\n")
    count = 1 + next(k for k, line in enumerate(lines[1:]) if not line.startswith("+"))
    ports, rest = "\n".join(lines[:count]), "\n".join(lines[count:])
    rest, count = re.subn(r"^(xea\s.*\skick)\s+vref_ea\s*$", r"\1 pg_ea vref_ea_probe", rest, flags=re.M)
    if count != 1:
        heldop.fail("vref_analog holds no single xea line ending in kick vref_ea")
    return (probed_ea() + f".subckt vref_analog_probe{ports.rstrip()} pg pg_ea\n"
            f"{rest}.ends vref_analog_probe\n")


def probed_name(node):
    """Name in the probed deck of a node of the held analog top."""
    return "pg" if node == "xtop.pg" else node


def main():
    run_dir, header, netlist = heldop.environment()
    netlist, _ = heldop.idle_netlist(run_dir, netlist)

    # The closed loop settles as in psrr and noise; its node voltages then
    # start the probed circuit, where pg_ea begins at pg.
    nodeset = heldop.settle(run_dir, header, netlist, CODE, heldop.analog_top())
    lines = []
    for line in nodeset.splitlines():
        node, value = re.match(r"\.nodeset v\((\S+)\)=(\S+)", line).groups()
        lines.append(f".nodeset v({probed_name(node)})={value}")
        if node == "xtop.pg":
            lines.append(f".nodeset v(pg_ea)={value}")
    top = heldop.analog_top("vref_analog_probe").replace(
        "selb8 vref_analog_probe", "selb8 pg pg_ea vref_analog_probe")
    deck = f"""* core loop gain at the held code
{heldop.held_circuit(header, netlist, CODE)}
{probed_analog()}
{top}
{PROBE}
{chr(10).join(lines)}
.control
set num_threads=1
{heldop.OPERATING_POINT}

* voltage injection
* The dominant pole sits below 1 Hz (at ss_cold T had -96 degrees there),
* so the sweep starts at 1 mHz, where T is real at DC.
ac dec 20 1m 100Meg
let va_v = v(pg_ea)
let vb_v = v(pg)
set voltage_plot = "$curplot"

* current injection
alterparam sv=0
alterparam si=1
reset
ac dec 20 1m 100Meg
let ib_i = -i(vprobe)
let tv = -{{$voltage_plot}}.va_v/{{$voltage_plot}}.vb_v
let ti = -(ib_i - 1)/ib_i
let t = (tv*ti - 1)/(tv + ti + 2)
let tdb = db(t)
let tph = 180/pi*cph(t)
let fc_hz = -1
let ph_fc = 0
meas ac fc_hz when tdb=0 fall=1
meas ac ph_fc find tph when tdb=0 fall=1
let t0 = real(t[0])
let pm_deg = 180 + ph_fc
let dc_gain_db = db(t[0])

* A loop gain below zero at DC (positive feedback), or one that never
* crosses 0 dB, has no margin to report, so the bench gives no figure.
if t0 < 0
  echo "error: the loop gain is below zero at DC, positive feedback (dc_gain_db = $&dc_gain_db)"
  quit 1
end
if fc_hz < 0
  echo "error: the loop gain does not cross 0 dB (dc_gain_db = $&dc_gain_db)"
  quit 1
end
echo "dc_gain_db = $&dc_gain_db"
echo "fc_hz = $&fc_hz"
echo "pm_deg = $&pm_deg"
.endc
.end
"""
    text = heldop.run(deck, run_dir / "stab_core.sp")
    heldop.figures(text, ["pm_deg", "fc_hz", "dc_gain_db", "vref_op_mv"])


if __name__ == "__main__":
    main()
