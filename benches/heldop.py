# =============================================================================
# heldop.py  Operating point of the held analog top
# =============================================================================
"""Shared steps of the held-code command benches.

The whole analog top has three DC solutions (no current, a low-current state
with both npn sides off, and the operating point), and ngspice's own DC search
does not find the right one. Each bench therefore starts from a transient
state of the circuit (the calibration transient's end, or a short power-up of
the held circuit) and uses its node voltages as a .nodeset for the operating
point at the same temperature and supply. Other temperatures and supplies are
reached by DC sweeps where they run, and otherwise by operating points
chained from the point before or by settling transients, every point checked
against the reference window.
"""

import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SETTLE_US = 100
RELEASE_US = 40
INCLUDES = ("spice/vref_core.spice", "spice/vref_ea.spice",
            "spice/vref_analog.spice", "benches/held.spice")
STDCELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
CONTROLLER = "build/rtl/vref_sar.vvp"


def fail(message):
    sys.exit(f"{Path(sys.argv[0]).name}: {message}")


def environment():
    try:
        return (Path(os.environ["SIGNOFF_DIR"]), os.environ["SIGNOFF_HEADER"],
                os.environ["SIGNOFF_NETLIST"])
    except KeyError as missing:
        fail(f"environment variable {missing} is not set")


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


# -----------------------------------------------------------------------------
# ngspice
# -----------------------------------------------------------------------------

# Lines after which a run is worthless: the controller did not load, and
# ngspice would otherwise run on with its outputs at their initial levels.
FATAL = re.compile(r"Unable to open input file|cannot open .*\.vvp|d_cosim.*(error|fail)", re.IGNORECASE)


# The extracted npn units carry the kit's default selft=1, and at -40 C their
# self-heating node's temperature limit received NaN and stopped whole-circuit
# transients; rth = 0 runs them as the schematic does (selft=0).
RTH_OFF = """foreach unit 0 1 2 3 4 5 6 7 8
  altermod {prefix}.xq$unit:npn13g2_nx_vbic rth=0
end
"""


def without_self_heating(deck):
    """deck with rth = 0 on the nine units of the array it holds, if any."""
    if "benches/fixture_top.spice" in deck:
        prefix = "xtop.xana.xcore.xnpn"
    elif re.search(r"^xtop vdda vddl 0 vref ready ", deck, re.MULTILINE):
        prefix = "xtop.xcore.xnpn"
    else:
        return deck
    if ".control\n" not in deck:
        fail("a deck of the analog top has no control section for rth = 0")
    lines = RTH_OFF.format(prefix=prefix)
    # reset reloads the models, so the setting follows every reset too
    deck = re.sub(r"^reset\n", "reset\n" + lines, deck, flags=re.MULTILINE)
    return deck.replace(".control\n", ".control\n" + lines, 1)


def run(deck, path, check=True):
    deck = without_self_heating(deck)
    path.write_text(deck)
    log = path.with_suffix(".log")
    lines = []
    with subprocess.Popen(["ngspice", "-b", path.name], cwd=path.parent, text=True,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT) as process:
        for line in process.stdout:
            lines.append(line)
            if FATAL.search(line):
                process.kill()
                process.wait()
                log.write_text("".join(lines))
                fail(f"{path.name}: {line.strip()}, see {log}")
        process.wait()
    text = "".join(lines)
    log.write_text(text)
    if process.returncode != 0 and check:
        fail(f"ngspice failed on {path.name}, see {log}")
    return text


def controller(run_dir):
    """Path of the compiled controller as the run folder's own lowercase copy.

    ngspice lowercases the whole netlist, d_cosim's sim_args too, so an
    absolute path through a folder with capital letters names no file. The
    copy is reached relative to the run folder, where ngspice runs.
    """
    source = ROOT / CONTROLLER
    if not source.exists():
        fail(f"{source} does not exist; build the controller first")
    shutil.copyfile(source, Path(run_dir) / "vref_sar.vvp")
    return "./vref_sar.vvp"


TRANSIENT_OPTIONS = ".option klu method=gear"
STOPPED = re.compile(r"^error: the (transient|power-up) stopped|Timestep too small", re.MULTILINE)


def run_transient(deck, path):
    """Runs a transient deck of the held circuit; where it stops, once more with reltol=1e-4.

    The held circuit's transients stop now and then with "timestep too
    small" in an npn unit, in the power-up and a few ns after a handover of
    the Q1 role (tt mismatch sample 4 at 125 C, 1.8 ns after an edge, with
    100 ns and 50 ns step limits alike; the stab_core power-up at ss_cold at
    13.3 us). Both went through with reltol=1e-4, which costs about 1.7
    times the CPU, so it is used only for the repeat, and the repeat is
    printed.
    """
    if TRANSIENT_OPTIONS + "\n" not in deck:
        fail(f"{path.name} has no '{TRANSIENT_OPTIONS}' line")
    text = run(deck, path, check=False)
    if not STOPPED.search(text) and "error:" not in text:
        return text
    print(f"note: {path.name} stopped, repeated with reltol=1e-4")
    tight = deck.replace(TRANSIENT_OPTIONS + "\n", TRANSIENT_OPTIONS + " reltol=1e-4\n", 1)
    return run(tight, path.with_name(path.stem + "_tight.sp"))


# -----------------------------------------------------------------------------
# circuit
# -----------------------------------------------------------------------------

def _top_instances():
    """Instance lines of vref_top ahead of the analog top and after it."""
    text = (ROOT / "spice" / "vref_top.spice").read_text()
    body = text.split(".subckt vref_top", 1)[1].split(".ends", 1)[0]
    body = re.sub(r"\n\+", " ", body)
    ahead, after, seen = [], [], False
    for line in body.splitlines()[1:]:
        fields = line.split(";")[0].split("$")[0].split()
        if not fields or not fields[0].lower().startswith("x"):
            continue
        if fields[0].lower() == "xana":
            seen = True
            continue
        (after if seen else ahead).append(fields)
    if not seen or not ahead:
        fail("vref_top holds no instances ahead of xana")
    return ahead, after


# vref_top's ports other than the supplies, and what the held deck puts on them
TOP_PORTS = {"vss": "0", "clk": "0", "rst_n": "0"}


def _wire(fields):
    name, nodes, rest = fields[0], [], []
    for word in fields[1:]:
        (rest if "=" in word or rest else nodes).append(word)
    cell = nodes.pop()
    return " ".join([name] + [TOP_PORTS.get(node, node) for node in nodes] + [cell] + rest)


def front_end():
    """The kit buffers and up-shifters that vref_top places ahead of the analog top.

    Mismatch draws follow instance order, so a held deck that started with
    the analog top would give its devices other draws than the system
    circuit gives them for the same seed, and the code that the calibration
    transient finds would belong to another die (design note 35). The
    instances come first here in the same order and with vref_top's own net
    names; the bridge nets (sel0_a and so on) are driven by vref_held.
    """
    ahead, _ = _top_instances()
    for fields in ahead:
        if fields[-1] not in ("sg13g2_buf_1", "vref_lsup"):
            fail(f"vref_top holds {fields[-1]} ahead of the analog top, which the held decks do not copy")
    return "\n".join(_wire(fields) for fields in ahead)


def wire_loads():
    """The wire loads that vref_top places after the analog top."""
    _, after = _top_instances()
    return "\n".join(_wire(fields) for fields in after)


def front_names():
    """Nets and instances of the front end, as vref_top names them inside."""
    ahead, after = _top_instances()
    nets, instances = set(), set()
    for fields in ahead + after:
        instances.add(fields[0].lower())
        nets.update(word.lower() for word in fields[1:-1] if "=" not in word)
    return nets - {"vdda", "vddl", "vss", "clk", "rst_n"}, instances


def held_circuit(header, netlist, code, state=0, mode=0, trel=0, supply="{vdd}",
                 vdda_ac="", extra="", first="1", dwell="1u"):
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
xhold vddl 0 done_a cal_a irst_a strobe_a d0_a d1_a d2_a d3_a d4_a d5_a
+ sel0_a sel1_a sel2_a sel3_a sel4_a sel5_a sel6_a sel7_a sel8_a vref_held
+ code={code} state={state} mode={mode} trel={trel} first={first} dwell={dwell}
{front_end()}
{extra}"""


def analog_top(name="vref_analog"):
    return f"""xtop vdda vddl 0 vref ready cmp strobe cal calb irst irstb
+ d0 d1 d2 d3 d4 d5 db0 db1 db2 db3 db4 db5
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8
+ selb0 selb1 selb2 selb3 selb4 selb5 selb6 selb7 selb8 {name}
{wire_loads()}
xload vref 0 cap_cmim w=36.3u l=36.3u
"""


def system_to_held(node):
    """Name in the held deck of a node of the system bench's circuit."""
    nets, instances = front_names()
    if node in ("vref", "vdda", "vddl", "done") or re.fullmatch(r"code[0-5]", node):
        return node
    if node.startswith("xtop.xana."):
        return "xtop." + node[len("xtop.xana."):]
    if node.startswith("xtop."):
        rest = node[len("xtop."):]
        if rest.split(".")[0] in instances | nets and not rest.endswith("_dig"):
            return rest
    return None


# -----------------------------------------------------------------------------
# node voltages
# -----------------------------------------------------------------------------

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


def _nodeset_lines(pairs, floating, rename, source):
    result = []
    for node, value in pairs:
        if "#" in node or node in WINDOW_VECTORS:
            continue
        # A nodeset on a net held by 1e15 ohm alone leaves the operating
        # point NaN, so such nets start from the solver's own value.
        if node.split(".")[-1].lower() in floating:
            continue
        if rename is not None:
            node = rename(node)
            if node is None:
                continue
        result.append(f".nodeset v({node})={value:.7g}")
    if not result:
        fail(f"{source} holds no node voltage")
    return "\n".join(result)


def nodesets(raw_path, floating=frozenset(), rename=None, at=None, index=None):
    """.nodeset lines from the last point of an ASCII raw file, from the
    point at time at (seconds), or from the point of that index.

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
    if index is not None:
        if not 0 <= index <= point:
            fail(f"{raw_path} holds no point {index}")
        point = index
    elif at is not None:
        times = [float(values[k * count].split()[-1]) for k in range(point + 1)]
        point = min(range(len(times)), key=lambda k: abs(times[k] - at))
        if abs(times[point] - at) > 1e-9:
            fail(f"{raw_path} holds no point at {at:g} s")
    last = values[point * count:(point + 1) * count]
    pairs = [(name[2:-1], float(text.split()[-1]))
             for (_, _, name, kind), text in zip((v[:4] for v in variables), last)
             if kind == "voltage" and name.startswith("v(")]
    return _nodeset_lines(pairs, floating, rename, raw_path)


def node_file(path, floating=frozenset(), rename=None):
    """.nodeset lines from the node voltages that wrnodev wrote."""
    if not path.exists():
        fail(f"{path} was not written")
    pairs = []
    for line in path.read_text().splitlines():
        match = re.match(r"^\.(?:ic|nodeset)\s+v\((\S+?)\)\s*=\s*(\S+)", line, re.IGNORECASE)
        if match:
            pairs.append((match.group(1), float(match.group(2))))
    return _nodeset_lines(pairs, floating, rename, path)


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


# -----------------------------------------------------------------------------
# reference window
# -----------------------------------------------------------------------------

# A held point counts only when the output and vbg sit between 500 and
# 700 mV and the kick is off. An op far from its nodeset can land on a
# saddle of the loop (188 mV with the kick on at 125 C, ss_cold).
WINDOW_MV = (500, 700)
KICK_OFF_V = 0.5
WINDOW_VECTORS = ("vref_op_mv", "vbg_op_mv", "kick_op_v", "inside")

WINDOW = f"""let vref_op_mv = v(vref)*1000
let vbg_op_mv = v(xtop.vbg)*1000
let kick_op_v = v(xtop.kick)
let inside = (vref_op_mv gt {WINDOW_MV[0]}) * (vref_op_mv lt {WINDOW_MV[1]})
let inside = inside * (vbg_op_mv gt {WINDOW_MV[0]}) * (vbg_op_mv lt {WINDOW_MV[1]})
let inside = inside * (kick_op_v lt {KICK_OFF_V})"""

# From the .nodeset alone ngspice's operating point can still end in its
# transient fallback and fail; a second op starts from the first one's last
# iterate and converges.
OPERATING_POINT = f"""op
op
{WINDOW}
echo "vref_op_mv = $&vref_op_mv"
if inside eq 0
  echo "error: operating point off the reference window (vbg $&vbg_op_mv mV, kick $&kick_op_v V)"
  quit 1
end"""


# -----------------------------------------------------------------------------
# settled held circuit
# -----------------------------------------------------------------------------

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
.option klu method=gear
.control
set num_threads=1
tran 5u {SETTLE_US}u {SETTLE_US - 1}u 100n
let t_end = time[length(time) - 1]
if t_end lt {SETTLE_US - 0.5}e-6
  echo "error: the power-up stopped at $&t_end"
  quit 1
end
set filetype=ascii
write settle.raw
.endc
.end
"""
    run_transient(deck, run_dir / "settle.sp")
    return nodesets(run_dir / "settle.raw", floating_nets(netlist))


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


# -----------------------------------------------------------------------------
# calibration transient
# -----------------------------------------------------------------------------

def _system_circuit(controller_path):
    system = (ROOT / "benches" / "system.sp").read_text()
    circuit = system.split(".control")[0].split("\n", 1)[1]
    if controller_path is not None:
        circuit, count = re.subn(r'sim_args=\["\$ROOT/[^"]+"\]', f'sim_args=["{controller_path}"]', circuit)
        if count != 1:
            fail("system.sp holds no single d_cosim model with sim_args under $ROOT")
    circuit = circuit.replace("$ROOT", str(ROOT))
    return circuit.replace("$PDK_ROOT", os.environ.get("PDK_ROOT", "/opt/pdk"))


def calibration_deck(preamble, stop_us, state_us=0, controller_path=None):
    """Transient of the whole circuit with its controller that ends in the code.

    preamble holds the models and the leaf cells; the circuit is the system
    bench's, cut before its control section. With state_us > 0 every node
    is kept over the last state_us and written to calibrate.raw. With
    controller_path the d_cosim model reads the controller there.
    """
    if state_us > 0:
        keep = "save all"
        window = f"{stop_us - state_us}u"
        write = "set filetype=ascii\nwrite calibrate.raw"
    else:
        keep = "save v(done) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(xtop.xana.pg) v(vdda)"
        window = "0"
        write = ""
    return f"""* calibration transient of the whole circuit
{preamble}
{_system_circuit(controller_path)}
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


def calibration_until_done(preamble, limit_us, after_us, controller_path):
    """Whole-circuit transient stopped after_us after done rises.

    The controller releases the loop on the clock edge that raises done and
    first moves the Q1 role two edges later, so a stop less than 1.5 us after
    done leaves the circuit in run with unit 0 in the role. wrnodev writes
    every node voltage at the stop to calibrate.ic.
    """
    return f"""* calibration transient of the whole circuit, ended after done
{preamble}
{_system_circuit(controller_path)}
.control
set num_threads=1
save v(done) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(xtop.xana.pg) v(vdda)
stop when v(done) > 0.6
tran 20n {limit_us}u 0 100n
let n = length(time) - 1
let cal_done_us = time[n]*1e6
if v(done)[n] lt 0.6
  echo "error: done did not rise by $&cal_done_us us"
  quit 1
end
let t_stop = time[n] + {after_us}e-6
delete all
stop when time > $&t_stop
resume
let n = length(time) - 1
let cal_end_us = time[n]*1e6
let cal_vsg = v(vdda)[n] - v(xtop.xana.pg)[n]
let cal_done = v(done)[n]
let cal_code = (v(code0)[n] gt 0.5) + 2*(v(code1)[n] gt 0.5) + 4*(v(code2)[n] gt 0.5) + 8*(v(code3)[n] gt 0.5) + 16*(v(code4)[n] gt 0.5) + 32*(v(code5)[n] gt 0.5)
echo "cal_done_us = $&cal_done_us"
echo "cal_end_us = $&cal_end_us"
echo "cal_vsg = $&cal_vsg"
echo "cal_done = $&cal_done"
echo "cal_code = $&cal_code"
wrnodev calibrate.ic
.endc
.end
"""


# -----------------------------------------------------------------------------
# DEM states
# -----------------------------------------------------------------------------

DEM_STATES = 9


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


WALK_DWELL_US = 30
WALK_FIRST_US = 80


def walk_states(run_dir, header, netlist, code, nodeset):
    """Nodesets of the nine DEM states from one slow rotation.

    An operating point of one state does not start Newton in the next, whose
    Q1 unit differs by several millivolts of VBE under the kit's area
    mismatch, and a DC sweep that shares the role between two units ends in
    the npn model's NaN. So the held circuit starts from the nodeset, pinned
    as initial conditions with unit 0 in the Q1 role, settles for 80 us (a
    start from calibration is a release), and each further state starts
    from the end of the state before, hands the role on after 1 us through
    the buffers and up-shifters and holds it for 30 us. Each state is a
    transient of its own, because ngspice resumed a halted transient only
    once. A state started directly in the next switch setting stopped at
    1 ns (ff_hot, timestep too small in an npn unit).
    """
    unit = q1_unit(nodeset)
    if unit != 0:
        fail(f"unit {unit} holds the Q1 role at the end of the calibration transient, not unit 0")
    floating = floating_nets(netlist)
    result = {}
    for state in range(DEM_STATES):
        ic = (nodeset if state == 0 else result[state - 1]).replace(".nodeset ", ".ic ")
        if state == 0:
            stop, drive = WALK_FIRST_US, held_circuit(header, netlist, code)
        else:
            stop = 1 + WALK_DWELL_US
            drive = held_circuit(header, netlist, code, state=state - 1, first="1u", dwell="1")
        deck = f"""* held code {code}, DEM state {state} after state {(state - 1) % DEM_STATES}
{drive}
{analog_top()}
{ic}
.option klu method=gear
.control
set num_threads=1
tran 1u {stop}u {stop - 1}u 100n
let t_end = time[length(time) - 1]
if t_end lt {stop - 0.5}e-6
  echo "error: the transient stopped at $&t_end"
  quit 1
end
set filetype=ascii
write walk{state}.raw
.endc
.end
"""
        run_transient(deck, run_dir / f"walk{state}.sp")
        result[state] = nodesets(run_dir / f"walk{state}.raw", floating)
    return result


# -----------------------------------------------------------------------------
# held points
# -----------------------------------------------------------------------------

def _axis_line(axis, value):
    return f"option temp={value:g}" if axis == "temp" else f"alter vdda = {value:g}"


def _chain_control(chain, axis, values, keep):
    """Control lines for a chain of operating points.

    A point prints its output only when its op converged and lands inside
    the window; the first point that does not ends the chain. The last good
    point's node voltages are written to <chain>.raw, and those of the
    points in keep to <chain>_<point>.raw.
    """
    lines = ["set filetype=ascii", "set alive = 1"]
    for value in values:
        tag = f"{value:g}"
        lines += [
            "if $alive eq 1",
            "  destroy all",
            f"  {_axis_line(axis, value)}",
            "  op",
            "  strcmp stale \"$curplot\" \"const\"",
            "  if $stale eq 0",
            "    set alive = 0",
            "  else",
            *("    " + line for line in WINDOW.splitlines()),
            "    if inside eq 1",
            f"      echo \"point {tag} = $&vref_op_mv\"",
            f"      write {chain}.raw",
            *([f"      write {chain}_{tag}.raw"] if value in keep else []),
            "    else",
            "      set alive = 0",
            f"      echo \"outside {tag} = $&vref_op_mv $&vbg_op_mv $&kick_op_v\"",
            "    end",
            "  end",
            "end",
        ]
    return "\n".join(lines)


# Operating points from a nodeset converge within a few Newton steps where
# they converge at all. Without gmin and source stepping a failed op costs
# seconds instead of a minute, and the point is then reached by settling.
OP_OPTIONS = ".option klu gminsteps=0 srcsteps=0"

SETTLE_POINT_US = 800
SETTLE_CHECK_US = 600
SETTLED_UV = 5


def _settle_point(run_dir, header, netlist, code, state, nodeset, axis, value, name):
    """Output and nodeset at one point from a static transient of the held circuit.

    At ss_cold above about 100 C the op of the held circuit fails even from
    the exact node voltages of its own solution, while the circuit settles
    in a transient. The transient starts from the neighbouring point's node
    voltages as initial conditions and runs 800 us in steps of up to 50 us,
    which reaches the DC solution (the loop settles in tens of us). The
    output must move less than 5 uV over the last 200 us.
    """
    ic = nodeset.replace(".nodeset ", ".ic ")
    supply = f"{value:g}" if axis == "vdda" else "{vdd}"
    temperature = f"option temp={value:g}" if axis == "temp" else ""
    deck = f"""* held code {code}, DEM state {state}, settled at {axis} {value:g}
{held_circuit(header, netlist, code, state=state, supply=supply)}
{analog_top()}
{ic}
.option klu method=gear
.control
set num_threads=1
{temperature}
save v(vref) v(xtop.vbg) v(xtop.kick)
stop when time > {SETTLE_CHECK_US}u
tran 1u {SETTLE_POINT_US}u 0 50u
let check_mv = v(vref)[length(time) - 1]*1000
delete all
stop when time > {SETTLE_POINT_US - 1}u
resume
let n = length(time) - 1
let t_end = time[n]
if t_end lt {SETTLE_POINT_US - 1.5}e-6
  echo "error: the transient stopped at $&t_end"
  quit 1
end
let vref_op_mv = v(vref)[n]*1000
let vbg_op_mv = v(xtop.vbg)[n]*1000
let kick_op_v = v(xtop.kick)[n]
echo "settled {value:g} = $&vref_op_mv $&check_mv $&vbg_op_mv $&kick_op_v"
wrnodev {name}.ic
resume
.endc
.end
"""
    text = run_transient(deck, run_dir / f"{name}.sp")
    match = re.search(rf"^settled {value:g} = (\S+) (\S+) (\S+) (\S+)", text, re.MULTILINE)
    if not match:
        fail(f"no settled output at {axis} {value:g} in DEM state {state}, see {name}.log")
    vref_mv, check_mv, vbg_mv, kick_v = (float(x) for x in match.groups())
    if not (WINDOW_MV[0] < vref_mv < WINDOW_MV[1] and WINDOW_MV[0] < vbg_mv < WINDOW_MV[1]
            and kick_v < KICK_OFF_V):
        fail(f"DEM state {state} settles outside the window at {axis} {value:g} "
             f"({vref_mv:.2f} mV, vbg {vbg_mv:.2f} mV, kick {kick_v:.3f} V), see {name}.log")
    if abs(vref_mv - check_mv) * 1e3 > SETTLED_UV:
        fail(f"DEM state {state} still moves at {axis} {value:g} "
             f"({check_mv:.4f} to {vref_mv:.4f} mV), see {name}.log")
    return vref_mv / 1e3, node_file(run_dir / f"{name}.ic", floating_nets(netlist))


def _sweep_control(name, start, end, keep_raw):
    """A DC sweep of temperature in 1 K steps with its window vectors.

    The whole sweep is written to <name>.raw when it stops short, so that
    the last good point can start what follows, or when keep_raw is set.
    """
    step = 1 if end > start else -1
    count = abs(end - start) + 1
    return "\n".join([
        f"dc temp {start:g} {end:g} {step}",
        "let sweep_vref = v(vref)",
        "let sweep_vbg = v(xtop.vbg)",
        "let sweep_kick = v(xtop.kick)",
        f"wrdata {name}.txt sweep_vref sweep_vbg sweep_kick",
        f"if length(sweep_vref) lt {count}",
        f"  write {name}.raw",
        "end" if not keep_raw else "else",
        *([f"  write {name}.raw", "end"] if keep_raw else []),
    ])


def _sweep_points(path):
    """[(temperature, vref, good)] from the wrdata file of a sweep."""
    if not path.exists():
        return []
    rows = []
    for line in path.read_text().splitlines()[1:]:
        fields = line.split()
        if len(fields) != 4:
            continue
        try:
            temp, vref, vbg, kick = (float(field) for field in fields)
        except ValueError:
            fail(f"cannot read the line '{line}' of {path.name}")
        good = (WINDOW_MV[0] < vref * 1e3 < WINDOW_MV[1] and WINDOW_MV[0] < vbg * 1e3 < WINDOW_MV[1]
                and kick < KICK_OFF_V)
        rows.append((round(temp), vref, good))
    return rows


def held_points(run_dir, header, netlist, code, state, nodeset, axis, start, points, keep=()):
    """Output of the held circuit in one DEM state at every point of an axis.

    The nodeset comes from the state's own transient at start, where an op
    gives the first point. In temperature, DC sweeps in 1 K steps carry it
    to both ends where they can (tt and ff_hot); every swept point is checked
    against the window. At ss_cold the sweep stops after its first step, so
    from the last good swept point ops are chained, every op of one ngspice
    session starting from the session's nodeset. A point whose op fails or
    lands outside the window starts a new session from the last good
    point's node voltages; a point that fails as the first of its session
    is reached by a static transient instead, and so are the points beyond
    it on that side. In supply there are no sweeps. Returns {point: vref}.
    The node voltages at the points in keep are kept for state_nodeset.
    """
    floating = floating_nets(netlist)
    values, settled = {}, []
    lower = sorted((p for p in points if p < start), reverse=True)
    upper = sorted(p for p in points if p > start)
    prefix = f"state{state}"

    # start, and the sweeps
    ends = [(name, side[-1]) for name, side in (("down", lower), ("up", upper)) if side]
    sweeps = []
    if axis == "temp":
        sweeps = [_sweep_control(f"{prefix}_sweep_{name}", start, end, end in keep)
                  for name, end in ends]
    deck = f"""* held code {code}, DEM state {state}, {axis} from {start:g}
{held_circuit(header, netlist, code, state=state)}
{analog_top()}
{nodeset}
{OP_OPTIONS}
.control
set num_threads=1
set filetype=ascii
set wr_singlescale
set wr_vecnames
op
{WINDOW}
if inside eq 1
  echo "point {start:g} = $&vref_op_mv"
  write {prefix}_start.raw
{chr(10).join("  " + line for sweep in sweeps for line in sweep.splitlines())}
end
.endc
.end
"""
    text = run(deck, run_dir / f"{prefix}_start.sp", check=False)
    match = re.search(rf"^point {start:g} = (\S+)", text, re.MULTILINE)
    if match:
        values[start] = float(match.group(1)) / 1e3
        at_start = nodesets(run_dir / f"{prefix}_start.raw", floating)
        if start in keep:
            (run_dir / f"{prefix}_start.raw").replace(run_dir / f"{prefix}_{start:g}.raw")
    else:
        values[start], at_start = _settle_point(run_dir, header, netlist, code, state, nodeset,
                                                axis, start, f"{prefix}_{start:g}_settled")
        settled.append(start)
        if start in keep:
            (run_dir / f"{prefix}_{start:g}_settled.ic").replace(run_dir / f"{prefix}_{start:g}.ic")

    for direction, todo in (("down", lower), ("up", upper)):
        current = at_start
        rows = _sweep_points(run_dir / f"{prefix}_sweep_{direction}.txt") if match else []
        reached = []
        for k, (temp, vref, good) in enumerate(rows):
            if not good or (k == 0 and temp != round(start)):
                break
            reached.append((k, temp, vref))
        # The sweep's first row is the start itself.
        raw = run_dir / f"{prefix}_sweep_{direction}.raw"
        if len(reached) > 1:
            for _, temp, vref in reached:
                if temp in todo:
                    values[temp] = vref
            left = [p for p in todo if p not in values]
            if left or todo[-1] in keep:
                if not raw.exists():
                    fail(f"{raw.name} was not written although the sweep stopped short")
                current = nodesets(raw, floating, index=reached[-1][0])
            if not left and todo[-1] in keep:
                (run_dir / f"{prefix}_{todo[-1]:g}.nodeset").write_text(current)
            todo = left

        queue = list(todo)
        session = 0
        while queue and not (settled and settled[-1] in todo):
            chain = f"{prefix}_{direction}{session}"
            deck = f"""* held code {code}, DEM state {state}, ops along {axis}
{held_circuit(header, netlist, code, state=state)}
{analog_top()}
{current}
{OP_OPTIONS}
.control
set num_threads=1
{_chain_control(chain, axis, queue, set(keep))}
.endc
.end
"""
            # A failed op makes ngspice exit with an error; the points before it stand.
            text = run(deck, run_dir / f"{chain}.sp", check=False)
            done = []
            for value in queue:
                found = re.search(rf"^point {value:g} = (\S+)", text, re.MULTILINE)
                if not found:
                    break
                values[value] = float(found.group(1)) / 1e3
                done.append(value)
            for value in done:
                if value in keep:
                    (run_dir / f"{chain}_{value:g}.raw").replace(run_dir / f"{prefix}_{value:g}.raw")
            queue = queue[len(done):]
            if done:
                current = nodesets(run_dir / f"{chain}.raw", floating)
            elif queue:
                current = _settle_into(run_dir, header, netlist, code, state, current, axis,
                                       queue.pop(0), keep, values, settled)
            session += 1
        # Once a point of a chain needed settling, the ops beyond it failed
        # as well (ss_cold above about 85 C), so the chain settles on.
        for value in queue:
            current = _settle_into(run_dir, header, netlist, code, state, current, axis,
                                   value, keep, values, settled)
    if settled:
        print(f"note: DEM state {state} reached {axis} {', '.join(f'{v:g}' for v in settled)} "
              "by settling, where its op failed")
    return values


def _settle_into(run_dir, header, netlist, code, state, nodeset, axis, value, keep, values, settled):
    name = f"state{state}_{value:g}_settled"
    values[value], following = _settle_point(run_dir, header, netlist, code, state, nodeset,
                                             axis, value, name)
    settled.append(value)
    if value in keep:
        (run_dir / f"{name}.ic").replace(run_dir / f"state{state}_{value:g}.ic")
    return following


def state_nodeset(run_dir, netlist, state, value):
    """Nodeset of one kept point of held_points."""
    stem = Path(run_dir) / f"state{state}_{value:g}"
    if stem.with_suffix(".nodeset").exists():
        return stem.with_suffix(".nodeset").read_text()
    if stem.with_suffix(".raw").exists():
        return nodesets(stem.with_suffix(".raw"), floating_nets(netlist))
    return node_file(stem.with_suffix(".ic"), floating_nets(netlist))


# -----------------------------------------------------------------------------
# live rotation
# -----------------------------------------------------------------------------

# The core loop crosses at about 11 kHz (tau about 14 us), so 13 periods
# (117 us, 8 tau) pass before the two periods that are read.
ROTATION_FIRST_US = 3
ROTATION_SETTLE_PERIODS = 13
ROTATION_READ_PERIODS = 2


def live_rotation(run_dir, header, netlist, code, nodeset, temp, label):
    """Mean, lowest and highest output over whole DEM periods, rotating live.

    The transient starts from the operating point of DEM state 0 at temp
    (the nodeset) and advances the Q1 role every microsecond from 3 us, as
    in run, so the loop and C_bg filter the state-to-state steps as they do
    in use. Thirteen periods settle and two are read; the means of the two
    read periods are printed to show that the loop has settled.
    """
    begin = ROTATION_FIRST_US + DEM_STATES * ROTATION_SETTLE_PERIODS
    middle = begin + DEM_STATES
    stop = begin + DEM_STATES * ROTATION_READ_PERIODS
    # The state's node voltages are pinned as initial conditions, because at
    # ss_cold near 125 C an op of the held circuit fails even from them.
    ic = nodeset.replace(".nodeset ", ".ic ")
    deck = f"""* held code {code}, Q1 role rotating at {temp:g} C
{held_circuit(header, netlist, code, first=f"{ROTATION_FIRST_US}u")}
{analog_top()}
{ic}
.option klu method=gear
.control
set num_threads=1
option temp={temp:g}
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
let vfirst = -1
let vsecond = -1
meas tran vmean avg v(vref) from={begin}u to={stop}u
meas tran vlow min v(vref) from={begin}u to={stop}u
meas tran vhigh max v(vref) from={begin}u to={stop}u
meas tran vfirst avg v(vref) from={begin}u to={middle}u
meas tran vsecond avg v(vref) from={middle}u to={stop}u
echo "vmean = $&vmean"
echo "vlow = $&vlow"
echo "vhigh = $&vhigh"
echo "vfirst = $&vfirst"
echo "vsecond = $&vsecond"
.endc
.end
"""
    text = run_transient(deck, run_dir / f"rotation_{label}.sp")
    # The measure lines carry seven digits, the echoed values six.
    values = {}
    for key in ("vmean", "vlow", "vhigh", "vfirst", "vsecond"):
        match = re.search(rf"^{key}\s+=\s+(\S+)", text, re.MULTILINE)
        if not match or float(match.group(1)) < 0:
            fail(f"no {key} in the rotating run at {temp:g} C")
        values[key] = float(match.group(1))
    return values
