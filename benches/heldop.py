# =============================================================================
# heldop.py  Operating point of the held analog top
# =============================================================================
"""Shared steps of the held-code command benches.

The whole analog top has three DC solutions (no current, a low-current state
with both npn sides off, and the operating point), and ngspice's own DC search
does not find the right one. A short transient from power-up, calibration
bias first and release at 40 us as the controller does it, settles on the
operating point; every node's final voltage then becomes a .nodeset for the
AC, noise or DC deck that follows.
"""

import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SETTLE_US = 100
RELEASE_US = 40
INCLUDES = ("spice/vref_core.spice", "spice/vref_ea.spice",
            "spice/vref_analog.spice", "benches/held.spice")


def fail(message):
    sys.exit(f"{Path(sys.argv[0]).name}: {message}")


def environment():
    try:
        return (Path(os.environ["SIGNOFF_DIR"]), os.environ["SIGNOFF_HEADER"],
                os.environ["SIGNOFF_NETLIST"])
    except KeyError as missing:
        fail(f"environment variable {missing} is not set")


def run(deck, path, check=True):
    path.write_text(deck)
    log = path.with_suffix(".log")
    result = subprocess.run(["ngspice", "-b", path.name], cwd=path.parent,
                            capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        if check:
            fail(f"ngspice failed on {path.name}, see {log}")
        return None
    return result.stdout


def held_circuit(header, netlist, code, state=0, mode=0, trel=0, supply="{vdd}",
                 vdda_ac="", extra="", rotate=0):
    includes = "\n".join(f".include {ROOT / name}" for name in INCLUDES)
    return f""".include {header}
.include {netlist}
{includes}
vdda  vdda_src 0 {supply} {vdda_ac}
rvdda vdda_src vdda 2
vddl  vddl_src 0 {{vddl}}
rvddl vddl_src vddl 2
xhold vdda 0 cal calb irst irstb strobe
+ d0 d1 d2 d3 d4 d5 db0 db1 db2 db3 db4 db5
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8
+ selb0 selb1 selb2 selb3 selb4 selb5 selb6 selb7 selb8 vref_held
+ code={code} state={state} mode={mode} trel={trel} rotate={rotate}
{extra}"""


def analog_top(pg_amp="pg"):
    return f"""xtop vdda vddl 0 vref ready cmp strobe cal calb irst irstb
+ d0 d1 d2 d3 d4 d5 db0 db1 db2 db3 db4 db5
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8
+ selb0 selb1 selb2 selb3 selb4 selb5 selb6 selb7 selb8 vref_analog
xload vref 0 cap_cmim w=36.3u l=36.3u
"""


def settle(run_dir, header, netlist, code, circuit_lines, temp=None, supply=None):
    """Power-up transient; returns .nodeset lines for every node at its end."""
    level = "{vdd}" if supply is None else f"{supply}"
    temperature = f".temp {temp}" if temp is not None else ""
    deck = f"""* held operating point by transient settling
{held_circuit(header, netlist, code, trel=f"{RELEASE_US}u",
              supply=f"pwl(0 0 10u {level})")}
{temperature}
{circuit_lines}
.option interp klu method=gear
.control
set num_threads=1
tran 5u {SETTLE_US}u 0 100n
set filetype=ascii
write settle.raw
.endc
.end
"""
    run(deck, run_dir / "settle.sp")
    return nodesets(run_dir / "settle.raw", floating_nets(netlist))


def floating_nets(netlist):
    """Nets that the extraction ties to ground through Rfloat alone."""
    names = set()
    for line in Path(netlist).read_text().splitlines():
        fields = line.split()
        if len(fields) >= 4 and fields[0].lower().startswith("rfloat") and fields[2] == "0":
            names.add(fields[1].lower())
    return names


def nodesets(raw_path, floating=frozenset()):
    """.nodeset lines from the last point of an ASCII raw file."""
    if not raw_path.exists():
        fail(f"{raw_path} was not written")
    lines = raw_path.read_text().splitlines()
    try:
        count = int(next(l for l in lines if l.startswith("No. Variables:")).split()[-1])
        start = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
    except (StopIteration, ValueError):
        fail(f"{raw_path} is not an ASCII raw file")
    variables = [lines[start + k].split("\t") for k in range(count)]
    values = [l for l in lines[values_at:] if l.strip()]
    point = len(values) // count - 1
    if point < 0:
        fail(f"{raw_path} holds no point")
    last = values[point * count:(point + 1) * count]
    result = []
    for (_, _, name, kind), text in zip((v[:4] for v in variables), last):
        if kind != "voltage" or not name.startswith("v(") or "#" in name:
            continue
        # A nodeset on a net held by 1e15 ohm alone leaves the operating
        # point NaN, so such nets start from the solver's own value.
        if name[2:-1].split(".")[-1].lower() in floating:
            continue
        value = float(text.split()[-1])
        result.append(f".nodeset {name}={value:.7g}")
    if not result:
        fail(f"{raw_path} holds no node voltage")
    return "\n".join(result)


def figures(text, names):
    """Prints 'name = number' for each name that the deck echoed; all must be there."""
    found = {}
    for line in text.splitlines():
        parts = line.split("=")
        if len(parts) == 2 and parts[0].strip() in names:
            try:
                found[parts[0].strip()] = float(parts[1])
            except ValueError:
                fail(f"cannot read the figure line '{line}'")
    missing = [name for name in names if name not in found]
    if missing:
        fail(f"no value for {', '.join(missing)}")
    for name in names:
        print(f"{name} = {found[name]:.6g}")


ROTATE_SETTLE_PERIODS = 2
ROTATE_PERIODS = 2
ROTATE_START_US = 3


def rotating_point(run_dir, name, header, netlist, code, nodeset=None, temp=None,
                   supply=None, rotate=1):
    """Output over whole DEM periods, the Q1 role rotating live.

    The point starts from the held operating point (DEM state 0), found by
    op from the nodeset of the point before; where there is none, or where
    op fails or lands off the reference level, the point powers the held
    circuit up from zero at its own temperature and supply instead and
    releases calibration at RELEASE_US, as the controller does. Either way
    the loop and C_bg settle for two rotation periods (after SETTLE_US in the
    power-up) and two more are read. Returns the period mean, the lowest and
    highest instant, the nodeset for the next point and how the point was
    started.
    """
    level = "{vdd}" if supply is None else f"{supply}"
    temperature = f".temp {temp}" if temp is not None else ""
    if nodeset is not None:
        begin = ROTATE_START_US + 9 * ROTATE_SETTLE_PERIODS
        stop = begin + 9 * ROTATE_PERIODS
        deck = f"""* held code, live rotation from the held operating point
{held_circuit(header, netlist, code, supply=level, rotate=rotate)}
{temperature}
{analog_top()}
{nodeset}
.option klu method=gear
.control
set num_threads=1
{OPERATING_POINT}
set filetype=ascii
write {name}_op.raw
{read_window(begin, stop)}
.endc
.end
"""
        text = run(deck, run_dir / f"{name}.sp", check=False)
        if text is not None:
            following = nodesets(run_dir / f"{name}_op.raw", floating_nets(netlist))
            return (*window_figures(text, name), following, "op")
    begin = SETTLE_US + 9 * ROTATE_SETTLE_PERIODS
    stop = begin + 9 * ROTATE_PERIODS
    deck = f"""* held code, live rotation after power-up
{held_circuit(header, netlist, code, trel=f"{RELEASE_US}u",
              supply=f"pwl(0 0 10u {level})", rotate=rotate)}
{temperature}
{analog_top()}
.option klu method=gear
.control
set num_threads=1
{read_window(begin, stop)}
.endc
.end
"""
    text = run(deck, run_dir / f"{name}_powerup.sp")
    return (*window_figures(text, name), nodeset, "power-up")


def read_window(begin, stop):
    """Control lines: transient to stop, mean and extremes of vref from begin."""
    return f"""save v(vref)
tran 20n {stop}u 0 100n

* A transient that stops early (timestep error) leaves partial vectors.
let t_end = time[length(time) - 1]
if t_end lt {stop - 0.5}e-6
  echo "error: the transient stopped at $&t_end"
  quit 1
end
let vmean = -1
let vlow = -1
let vhigh = -1
meas tran vmean avg v(vref) from={begin}u to={stop}u
meas tran vlow min v(vref) from={begin}u to={stop}u
meas tran vhigh max v(vref) from={begin}u to={stop}u
echo "vmean = $&vmean"
echo "vlow = $&vlow"
echo "vhigh = $&vhigh"
"""


def window_figures(text, name):
    values = {}
    for key in ("vmean", "vlow", "vhigh"):
        for line in text.splitlines():
            if line.startswith(f"{key} = "):
                values[key] = float(line.split("=")[1])
        if values.get(key, -1) < 0:
            fail(f"no {key} in {name}")
    return values["vmean"], values["vlow"], values["vhigh"]


# From the .nodeset alone ngspice's operating point can still end in its
# transient fallback and fail; a second op starts from the first one's last
# iterate and converges. The output is then checked to be near 600 mV, so a
# false state never reaches the analysis.
OPERATING_POINT = """op
op
let vref_op_mv = v(vref)*1000
echo "vref_op_mv = $&vref_op_mv"
if vref_op_mv < 500
  echo "error: operating point off the reference level"
  quit 1
end
if vref_op_mv > 700
  echo "error: operating point off the reference level"
  quit 1
end"""


def calibration_deck(preamble, stop_us):
    """Transient of the whole circuit with its controller that ends in the code.

    preamble holds the models and the leaf cells; the circuit is the system
    bench's, cut before its control section.
    """
    system = (ROOT / "benches" / "system.sp").read_text()
    circuit = system.split(".control")[0].split("\n", 1)[1]
    circuit = circuit.replace("$ROOT", str(ROOT))
    circuit = circuit.replace("$PDK_ROOT", os.environ.get("PDK_ROOT", "/opt/pdk"))
    return f"""* calibration transient of the whole circuit
{preamble}
{circuit}
.control
set num_threads=1
save v(done) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(xtop.xana.pg) v(vdda)
tran 20n {stop_us}u 0 100n
let n = length(time) - 1
let cal_vsg = v(vdda)[n] - v(xtop.xana.pg)[n]
let cal_end_us = time[n]*1e6
echo "cal_vsg = $&cal_vsg"
echo "cal_end_us = $&cal_end_us"
let cal_done = v(done)[n]
let cal_code = (v(code0)[n] gt 0.5) + 2*(v(code1)[n] gt 0.5) + 4*(v(code2)[n] gt 0.5) + 8*(v(code3)[n] gt 0.5) + 16*(v(code4)[n] gt 0.5) + 32*(v(code5)[n] gt 0.5)
echo "cal_done = $&cal_done"
echo "cal_code = $&cal_code"
.endc
.end
"""


def held_analysis(name, code, control, names):
    """Settles the held analog top, then runs one AC-type analysis on it."""
    run_dir, header, netlist = environment()
    top = analog_top()
    nodeset = settle(run_dir, header, netlist, code, top)
    deck = f"""* {name} at the held code
{held_circuit(header, netlist, code, vdda_ac="ac 1")}
{top}
{nodeset}
.control
set num_threads=1
{OPERATING_POINT}
{control}
.endc
.end
"""
    text = run(deck, run_dir / f"{name}.sp")
    figures(text, names + ["vref_op_mv"])
    return text
