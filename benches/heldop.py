# =============================================================================
# heldop.py  Operating point of the held analog top
# =============================================================================
"""Shared steps of the held-code command benches.

The whole analog top has three DC solutions (no current, a low-current state
with both npn sides off, and the operating point), and ngspice's own DC search
does not find the right one. Each bench therefore starts from a transient
state of the circuit (the calibration transient's end, or a short power-up of
the held circuit), uses its node voltages as a .nodeset for the operating
point at the same temperature and supply, and reaches other temperatures and
supplies by DC sweeps from there.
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


STDCELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"


def front_end():
    """The instances that vref_top places ahead of the analog top, tied off.

    Mismatch draws follow instance order, so a held deck that started with
    the analog top would give its devices other draws than the system
    circuit gives them for the same seed, and the code that the calibration
    transient finds would belong to another die (design note 35). The kit
    buffers and up-shifters of vref_top come first here, in the same order,
    with their inputs on vss and their outputs on nets of their own.
    """
    text = (ROOT / "spice" / "vref_top.spice").read_text()
    body = text.split(".subckt vref_top", 1)[1].split("\nxana ", 1)[0]
    lines = []
    for line in body.splitlines()[1:]:
        fields = line.split()
        if not fields or not fields[0].lower().startswith("x"):
            continue
        name, nodes, cell = fields[0], fields[1:-1], fields[-1]
        inputs = {"sg13g2_buf_1": (1,), "vref_lsup": (3,)}.get(cell)
        if inputs is None:
            fail(f"vref_top holds {cell} ahead of the analog top, which the held decks do not copy")
        wired = []
        for k, node in enumerate(nodes):
            if node in ("vdda", "vddl"):
                wired.append(node)
            elif node == "vss" or k in inputs:
                wired.append("0")
            else:
                wired.append(f"front_{name}_{node}")
        lines.append(" ".join([f"{name}_front"] + wired + [cell]))
    if not lines:
        fail("no instance ahead of xana in vref_top")
    return "\n".join(lines)


def held_circuit(header, netlist, code, state=0, mode=0, trel=0, supply="{vdd}",
                 vdda_ac="", extra="", rotate=0, dwell="1u", first="3u"):
    includes = "\n".join(f".include {ROOT / name}" for name in INCLUDES)
    stdcells = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / STDCELLS
    return f""".include {header}
.include {netlist}
{includes}
.include {stdcells}
vdda  vdda_src 0 {supply} {vdda_ac}
rvdda vdda_src vdda 2
vddl  vddl_src 0 {{vddl}}
rvddl vddl_src vddl 2
xhold vdda 0 cal calb irst irstb strobe
+ d0 d1 d2 d3 d4 d5 db0 db1 db2 db3 db4 db5
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8
+ selb0 selb1 selb2 selb3 selb4 selb5 selb6 selb7 selb8 ptr vref_held
+ code={code} mode={mode} trel={trel} rotate={rotate} dwell={dwell} first={first}
vptr  ptr 0 {state}
{front_end()}
{extra}"""


def analog_top(pg_amp="pg"):
    return f"""xtop vdda vddl 0 vref ready cmp strobe cal calb irst irstb
+ d0 d1 d2 d3 d4 d5 db0 db1 db2 db3 db4 db5
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8
+ selb0 selb1 selb2 selb3 selb4 selb5 selb6 selb7 selb8 vref_analog
xload vref 0 cap_cmim w=36.3u l=36.3u
"""


def settle(run_dir, header, netlist, code, circuit_lines, temp=None, supply=None, mode=0):
    """Power-up transient; returns .nodeset lines for every node at its end.

    With mode = 1 the circuit stays in calibration, and the amplifier's
    reset is released at RELEASE_US + 1 us.
    """
    level = "{vdd}" if supply is None else f"{supply}"
    temperature = f".temp {temp}" if temp is not None else ""
    deck = f"""* held operating point by transient settling
{held_circuit(header, netlist, code, mode=mode, trel=f"{RELEASE_US}u",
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


def idle_netlist(run_dir, netlist):
    """Copy of the netlist without the npn13G2 instances whose terminals share one net.

    The kit's npn13G2 model, with quasi-saturation, returns NaN for a device
    that carries no current, and the dummy ring's units then end every
    operating point (design note 33). A device with all four terminals on
    one net carries no current and loads no node, so leaving it out changes
    no figure; the mismatch draws of the devices after it move, which gives
    another sample of the same distribution.
    """
    kept, dropped = [], 0
    for line in Path(netlist).read_text().splitlines():
        fields = line.split()
        if (len(fields) >= 6 and fields[0][:1].lower() == "x" and fields[5].lower() == "npn13g2"
                and len({name.lower() for name in fields[1:5]}) == 1):
            dropped += 1
            continue
        kept.append(line)
    path = Path(run_dir) / "cells_idle.spice"
    path.write_text("\n".join(kept) + "\n")
    return path, dropped


def nodesets(raw_path, floating=frozenset(), rename=None, at=None):
    """.nodeset lines from the last point of an ASCII raw file, or from the
    point at time at (seconds).

    rename maps a node name to its name in the deck that reads the lines,
    or to None where that deck has no such node.
    """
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
    if at is not None:
        times = [float(values[k * count].split()[-1]) for k in range(point + 1)]
        point = min(range(len(times)), key=lambda k: abs(times[k] - at))
        if abs(times[point] - at) > 1e-9:
            fail(f"{raw_path} holds no point at {at:g} s")
    last = values[point * count:(point + 1) * count]
    result = []
    for (_, _, name, kind), text in zip((v[:4] for v in variables), last):
        if kind != "voltage" or not name.startswith("v(") or "#" in name:
            continue
        # A nodeset on a net held by 1e15 ohm alone leaves the operating
        # point NaN, so such nets start from the solver's own value.
        if name[2:-1].split(".")[-1].lower() in floating:
            continue
        node = name[2:-1]
        if rename is not None:
            node = rename(node)
            if node is None:
                continue
        value = float(text.split()[-1])
        result.append(f".nodeset v({node})={value:.7g}")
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


DEM_STATES = 9


def system_to_held(node):
    """Name in the held deck of a node of the system bench's circuit."""
    if node == "vref":
        return node
    if node.startswith("xtop.xana."):
        return "xtop." + node[len("xtop.xana."):]
    return None


def q1_unit(nodeset):
    """The unit whose base sits on va, from the b nodes of a nodeset."""
    bases = {}
    for line in nodeset.splitlines():
        for unit in range(DEM_STATES):
            prefix = f".nodeset v(xtop.xcore.b{unit})="
            if line.startswith(prefix):
                bases[unit] = float(line[len(prefix):])
    if len(bases) != DEM_STATES:
        fail("the nodeset holds no base voltage of every unit")
    return max(bases, key=bases.get)


def swap_units(nodeset, first, second):
    """Nodeset with the node voltages of two npn units exchanged."""
    def unit_names(unit):
        return (f"v(xtop.xcore.b{unit})", f"v(xtop.xcore.c{unit})", f"v(xtop.xcore.xnpn.xq{unit}.")

    lines = []
    for line in nodeset.splitlines():
        for a, b in zip(unit_names(first), unit_names(second)):
            if a in line:
                line = line.replace(a, b)
                break
            if b in line:
                line = line.replace(b, a)
                break
        lines.append(line)
    return "\n".join(lines)


WALK_DWELL_US = 30
WALK_FIRST_US = 80


def walk_states(run_dir, header, netlist, code, nodeset):
    """Nodesets of the nine DEM states from one slow rotation.

    An operating point of one state does not start Newton in the next, whose
    Q1 unit differs by several millivolts of VBE under the kit's area
    mismatch, and a DC sweep that shares the role between two units ends in
    the npn model's NaN. So the held circuit starts from the nodeset, pinned
    as initial conditions with unit 0 in the Q1 role, settles for 80 us (a
    start from calibration is a release), holds every further state for
    30 us and gives each state's node voltages at the end of its dwell.
    """
    ic = swap_units(nodeset, q1_unit(nodeset), 0).replace(".nodeset ", ".ic ")
    dwell = WALK_DWELL_US
    first = WALK_FIRST_US
    stop = first + dwell * (DEM_STATES - 1)
    deck = f"""* held code {code}, Q1 role moved every {dwell} us
{held_circuit(header, netlist, code, rotate=1, dwell=f"{dwell}u", first=f"{first}u")}
{analog_top()}
{ic}
.option klu method=gear interp
.control
set num_threads=1
tran 1u {stop}u 0 100n
let t_end = time[length(time) - 1]
if t_end lt {stop - 0.5}e-6
  echo "error: the transient stopped at $&t_end"
  quit 1
end
set filetype=ascii
write walk.raw
.endc
.end
"""
    run(deck, run_dir / "walk.sp")
    floating = floating_nets(netlist)
    times = [first - 1] + [first + dwell * state - 1 for state in range(1, DEM_STATES)]
    return {state: nodesets(run_dir / "walk.raw", floating, at=time * 1e-6)
            for state, time in enumerate(times)}


SUPPLY_STEP = 0.1


def held_state_sweep(run_dir, header, netlist, code, state, nodeset, axis, start, ends):
    """Output of the held circuit in one DEM state, from start to both ends.

    The operating point at start (the calibration temperature or supply)
    comes from the nodeset. In temperature, DC sweeps carry it in 1 K steps
    to each end, each point starting from the one before. In supply, a DC
    sweep stopped after a step at ss_cold while an op from the same nodeset
    converged, so each supply (every 0.1 V) gets its own op. Returns
    {axis value: vref} and the nodeset of this state's operating point.
    """
    low, high = min(ends), max(ends)
    if axis == "temp":
        runs, expected = [], {}
        for end in ends:
            if end == start:
                continue
            name = f"state{state}_{'up' if end > start else 'down'}.txt"
            runs.append(f"dc temp {start} {end} {1 if end > start else -1}\nwrdata {name} v(vref)")
            expected[name] = abs(end - start) + 1
    else:
        count = round((high - low) / SUPPLY_STEP)
        supplies = sorted({round(low + SUPPLY_STEP * k, 2) for k in range(count + 1)} | {high, start})
        runs = []
        for k, supply in enumerate(supplies):
            # An op that fails leaves no new plot and no vector to read.
            runs.append("destroy all\n"
                        f"alter vdda = {supply}\n"
                        "op\n"
                        f"let point{k}_mv = v(vref)*1000\n"
                        f'echo "point {supply} = $&point{k}_mv"')
    deck = f"""* held code {code}, DEM state {state}, swept in {axis}
{held_circuit(header, netlist, code, state=state)}
{analog_top()}
{nodeset}
.option klu
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
{OPERATING_POINT}
set filetype=ascii
write state{state}_op.raw
{chr(10).join(runs)}
.endc
.end
"""
    text = run(deck, run_dir / f"state{state}.sp", check=False)
    if text is None:
        fail(f"the held circuit in DEM state {state} has no operating point, see state{state}.log")
    values = {}
    if axis == "temp":
        for name, count in expected.items():
            points = sweep_points(run_dir / name)
            if len(points) != count:
                fail(f"{name} holds {len(points)} points, the sweep has {count}")
            values.update(points)
    else:
        for supply in supplies:
            prefix = f"point {supply} = "
            found = [line[len(prefix):] for line in text.splitlines() if line.startswith(prefix)]
            try:
                values[supply] = float(found[0]) / 1e3
            except (IndexError, ValueError):
                fail(f"no operating point at {supply} V in DEM state {state}, see state{state}.log")
    following = nodesets(run_dir / f"state{state}_op.raw", floating_nets(netlist))
    return values, following


def sweep_points(path):
    """{temperature: vref} from a wrdata file of one DC sweep."""
    if not path.exists():
        fail(f"{path.name} was not written")
    points = {}
    for line in path.read_text().splitlines()[1:]:
        fields = line.split()
        if not fields:
            continue
        try:
            if len(fields) != 2:
                raise ValueError
            points[round(float(fields[0]))] = float(fields[1])
        except ValueError:
            fail(f"cannot read the line '{line}' of {path.name}")
    return points


RIPPLE_START_US = 3
RIPPLE_SETTLE_PERIODS = 4
RIPPLE_READ_PERIODS = 2


def live_rotation(run_dir, header, netlist, code, nodeset):
    """Mean, lowest and highest output over whole DEM periods, rotating live.

    The transient starts from the operating point of DEM state 0 (the
    nodeset) and advances the Q1 role every microsecond from 3 us, as in
    run, so the loop and C_bg filter the state-to-state steps as they do in
    use. Four periods settle and two are read.
    """
    begin = RIPPLE_START_US + DEM_STATES * RIPPLE_SETTLE_PERIODS
    stop = begin + DEM_STATES * RIPPLE_READ_PERIODS
    deck = f"""* held code {code}, Q1 role rotating
{held_circuit(header, netlist, code, rotate=1)}
{analog_top()}
{nodeset}
.option klu method=gear
.control
set num_threads=1
save v(vref)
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
.endc
.end
"""
    text = run(deck, run_dir / "rotation.sp")
    values = {}
    for key in ("vmean", "vlow", "vhigh"):
        for line in text.splitlines():
            if line.startswith(f"{key} = "):
                values[key] = float(line.split("=")[1])
        if values.get(key, -1) < 0:
            fail(f"no {key} in the rotating run")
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


def calibration_deck(preamble, stop_us, state_us=0):
    """Transient of the whole circuit with its controller that ends in the code.

    preamble holds the models and the leaf cells; the circuit is the system
    bench's, cut before its control section. With state_us > 0 every node
    is kept over the last state_us and written to calibrate.raw, whose end
    gives the held benches their nodeset.
    """
    if state_us > 0:
        keep = "save all"
        window = f"{stop_us - state_us}u"
        write = "set filetype=ascii\nwrite calibrate.raw"
    else:
        keep = "save v(done) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(xtop.xana.pg) v(vdda)"
        window = "0"
        write = ""
    system = (ROOT / "benches" / "system.sp").read_text()
    circuit = system.split(".control")[0].split("\n", 1)[1]
    circuit = circuit.replace("$ROOT", str(ROOT))
    circuit = circuit.replace("$PDK_ROOT", os.environ.get("PDK_ROOT", "/opt/pdk"))
    return f"""* calibration transient of the whole circuit
{preamble}
{circuit}
.control
set num_threads=1
{keep}
tran 20n {stop_us}u {window} 100n
let n = length(time) - 1
let cal_vsg = v(vdda)[n] - v(xtop.xana.pg)[n]
let cal_end_us = time[n]*1e6
echo "cal_vsg = $&cal_vsg"
echo "cal_end_us = $&cal_end_us"
let cal_done = v(done)[n]
let cal_code = (v(code0)[n] gt 0.5) + 2*(v(code1)[n] gt 0.5) + 4*(v(code2)[n] gt 0.5) + 8*(v(code3)[n] gt 0.5) + 16*(v(code4)[n] gt 0.5) + 32*(v(code5)[n] gt 0.5)
echo "cal_done = $&cal_done"
echo "cal_code = $&cal_code"
{write}
.endc
.end
"""


def held_analysis(name, code, control, names):
    """Settles the held analog top, then runs one AC-type analysis on it."""
    run_dir, header, netlist = environment()
    netlist, _ = idle_netlist(run_dir, netlist)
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
