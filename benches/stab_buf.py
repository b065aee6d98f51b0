#!/usr/bin/env python3
# ============================================================================
# stab_buf.py  vref_buf loop gain into the route's pi load
# ============================================================================
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from numbat_vref import pi  # noqa: E402

FIT_HZ = 1e6
FIGURE = re.compile(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")

# Tian's double injection at the vout-to-vfb wire. Run 1 injects a voltage in
# series, run 2 a current into vout; the two give T exactly, with the DC loop
# closed through the 0 V probe.
LOOP_DECK = """\
stab_buf -- vref_buf loop gain into the pi load and 2 pF
.include {header}
.include {netlist}
.include {pi_load}

* ---- supplies, the buffer's apart for its current ----
vsup   vdda  0     {{vdd}}
vsupb  vddb  0     {{vdd}}

* ---- core output branch, from vref_core ----
* The M1 branch runs as a diode at the core's branch current and sets pg;
* M3 feeds R2 of the resistor array with C_bg, as in the core.
ibias  pg    0     4u
{branch}
xres   0     0     0     vbg   0     vref_rarray

* ---- buffer with the loop probe between vout and vfb ----
xbuf   vddb  0     pg    vbg   vout  vfb   vref_buf
vinj   vfb   vout  dc 0 ac 1
iinj   0     vout  dc 0 ac 0

* ---- route and consumers ----
xroute vout  far   0     route_pi
xcons  far   0     cap_cmim w=36.46u l=36.46u

.control
set num_threads=1

* ---- operating point ----
* The core sets its branch current so that vbg stands near 600 mV at every
* corner; one correction of ibias from a first op puts vbg there.
op
let ibias_fit = 4e-6*0.6/v(vbg)
alter @ibias[dc] = ibias_fit
op
let vos_mv = (v(vout) - v(vbg))*1e3
let vbg_mv = v(vbg)*1e3
let ibuf_ua = -i(vsupb)*1e6
echo "vbg_mv = $&vbg_mv"
echo "vos_mv = $&vos_mv"
echo "ibuf_ua = $&ibuf_ua"

* ---- voltage injection ----
ac dec 40 1 1g
let tv = -v(vout)/v(vfb)
set voltage_plot = $curplot

* ---- current injection ----
alter vinj acmag=0
alter iinj acmag=1
ac dec 40 1 1g
* ir flows on into the vfb side; the rest of the 1 A stays on the vout side.
let ir = -i(vinj)
let ti = (1 - ir)/ir

* ---- loop gain ----
let t = ({{$voltage_plot}}.tv*ti - 1)/({{$voltage_plot}}.tv + ti + 2)
let t_db = db(t)
let t_deg = 180*cph(t)/pi
let loop_dc_db = t_db[0]
let loop_dc_re = real(t[0])
echo "loop_dc_db = $&loop_dc_db"
echo "loop_dc_re = $&loop_dc_re"
meas ac ugf_hz when t_db=0 fall=1
meas ac phase_deg find t_deg when t_db=0 fall=1
let pm_deg = 180 + phase_deg
echo "ugf_hz = $&ugf_hz"
echo "pm_deg = $&pm_deg"
.endc

.end
"""


# Output branch of the core: M1 as the pg diode, M3 into vbg, the cascode
# bias and the capacitors on pg and vbg.
BRANCH = ("xm1a", "xm1c", "xm3a", "xm3c", "xmb1", "xmb2", "xmb3",
          "xmb4", "xcpg", "xcbg1", "xcbg2", "xcbg3", "xcbg4", "xwl_pcas", "xwl_nbias")


def core_branch():
    """The BRANCH lines of vref_core, with va on pg and vssa on ground."""
    lines = {}
    for line in (ROOT / "spice" / "vref_core.spice").read_text().splitlines():
        fields = line.split(";")[0].split()
        if fields and fields[0] in BRANCH:
            nodes = {"va": "pg", "vssa": "0"}
            lines[fields[0]] = " ".join(nodes.get(field, field) for field in fields)
    missing = [name for name in BRANCH if name not in lines]
    if missing:
        fail(f"vref_core has no {', '.join(missing)}")
    return "\n".join(lines[name] for name in BRANCH)


def fail(message):
    print(f"stab_buf: error: {message}", file=sys.stderr)
    sys.exit(1)


def environment(name):
    value = os.environ.get(name)
    if not value:
        fail(f"{name} is not set")
    return value


def run_ngspice(deck, folder):
    log = deck.with_suffix(".log")
    with log.open("w") as stream:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=stream, stderr=subprocess.STDOUT)
    text = log.read_text()
    # ngspice exits 0 after many errors in batch mode, so read the log too.
    bad = [line for line in text.splitlines() if re.search(r"\berror\b|\bfailed\b|\bno such\b", line, re.I)]
    if result.returncode != 0 or bad:
        fail(f"{deck.name} failed (exit {result.returncode}): {bad[0] if bad else 'see ' + log.name}")
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def require(figures, names, deck):
    missing = [name for name in names if name not in figures]
    if missing:
        fail(f"{deck} printed no {', '.join(missing)}")


def main():
    folder = Path(environment("SIGNOFF_DIR"))
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")

    # ---- route Y parameters ----
    title, _, body = (ROOT / "benches" / "route_y.sp").read_text().partition("\n")
    route_deck = folder / "route_y.sp"
    route_deck.write_text(f"{title}\n.include {header}\n.include {netlist}\n{body}")
    route = run_ngspice(route_deck, folder)
    require(route, ["r_ab_ohm", "c_total_ff"], route_deck.name)

    # ---- pi load ----
    try:
        model = pi.reduce_pi(pi.read_y(folder / "route_y.txt"))
        fit = pi.lumped(model, FIT_HZ)
        pi.write_subckt(fit, folder / "route_pi.spice", source="route_y.txt")
    except pi.PiError as error:
        fail(str(error))

    # ---- loop gain ----
    loop_deck = folder / "stab_buf.sp"
    loop_deck.write_text(LOOP_DECK.format(header=header, netlist=netlist, pi_load="route_pi.spice",
                                        branch=core_branch()))
    loop = run_ngspice(loop_deck, folder)
    require(loop, ["vbg_mv", "vos_mv", "ibuf_ua", "loop_dc_db", "loop_dc_re", "ugf_hz", "pm_deg"], loop_deck.name)
    if loop["loop_dc_re"] <= 0:
        fail("loop gain is not positive at DC, so the feedback is not negative")

    # ---- figures ----
    print(f"route_c_ff = {route['c_total_ff']:.6g}")
    print(f"r_series_ohm = {fit.r_series:.6g}")
    print(f"c_p1_ff = {fit.c_p1 * 1e15:.6g}")
    print(f"c_p2_ff = {fit.c_p2 * 1e15:.6g}")
    for name in ("vbg_mv", "vos_mv", "ibuf_ua", "loop_dc_db", "ugf_hz", "pm_deg"):
        print(f"{name} = {loop[name]:.6g}")


if __name__ == "__main__":
    main()
