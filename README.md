# numbat-vref

numbat-vref is a 600 mV self-calibrating current-mode (Banba) bandgap
reference for IHP SG13G2. Its analog blocks run from VDDA = 2.3 to 3.6 V on
sg13_hv devices, and its controller runs from VDDL = 1.08 to 1.32 V. At every
power-up the controller nulls the error amplifier's offset with a 6-bit trim,
then closes the loop and rotates the Q1 role among nine npn13G2 units every
clock (dynamic element matching), because the kit gives each npn instance a
10 % area sigma.

## 1. Block diagram

```
 VDDA ─┬──────────────┬─────────────────┬─────────────┐
       │ C_pg         │ pg              │ pg          │ pg
 ┌─────┴────┐ pg_cal ┌┴────────────┐ va ┌┴──────────┐ │
 │ startup  │───────►│ vref_core   │───►│ vref_ea   │─┘ ea_out → pg (run)
 │ kick,    │        │ 9 npn, DEM  │ vb │ 2-stage,  │
 │ cal bias,│        │ R0 R1 R2    │───►│ split Cc  │──► vref_cmp ──► cmp
 │ ready    │        └─────┬───────┘    └────▲──────┘
 └────┬─────┘          vbg │     trimp/n ┌───┴─────┐
      │ ready        ┌─────▼──┐          │vref_dac │ 6 bit, R ratio
      │              │vref_buf│          └───▲─────┘
      │              └────┬───┘              │ code
      │                   │ vout    up-shifters (vref_lsup, 18 bits)
      │              ┌────▼───────┐          │
      │              │ vref_route │   ┌──────┴──────────────────────┐
      │              │ Riso, 1 mm │   │ vref_sar (SystemVerilog,    │◄ clk 1 MHz
      └─────────────►│ 60 um pad  │   │ VDDL): sequence, SAR, DEM   │◄ rst_n
                     └────┬───────┘   └─────────────────────────────┘► done
                          ▼ VREF (consumers, 2 pF)
```

## 2. Results

The figures below come from the whole `signoff run signoff/vref.toml` of the
CI run of commit e6ae8f9 on a fresh clone, with the extracted `vref_qarray`,
`vref_rarray`, `vref_pair` and `vref_route` and the other blocks as schematic.
Runs that stopped with a timestep error (design note 7) are marked "stops";
rows not met or not measured are listed with their reasons in
`signoff/pending`. The held benches calibrate with the controller and then
sweep the nine DEM states in DC (design notes 33 to 35).

| row | figure | limit | tt 27 C | tt -40 / 125 C | ss_cold -40 / 125 C | ff_hot -40 / 125 C |
|---|---|---|---|---|---|---|
| function (`system`) | output after calibration | 591 to 609 mV | 603.0 mV | 601.5 / 603.5 mV | 604.3 / 608.9 mV | stops at 2.8 us / 600.4 mV |
| 5, settling (`system`) | from ramp start to within 6 mV | 200 us | 48.1 us | 40.8 / 66.6 us | 57.0 / 93.1 us | - / 134.5 us |
| 7, supply current (`system`) | from VDDA after calibration | 60 uA | 44.6 uA | | | |
| start-up (`startup`) | output after a 1 ms ramp | 591 to 609 mV | | 601.5 / 603.5 mV | 604.3 / 608.9 mV | 599.8 / 600.4 mV |
| 1, accuracy (`drift`) | largest error, -40 to 125 C | 1.5 % | 0.47 % | | no figure | 0.42 % |
| 2, drift (`drift`) | box method, -40 to 125 C | 75 ppm/C | 22.6 ppm/C | | no figure | 12.2 ppm/C |
| 3, line (`line`) | 2.3 to 3.6 V, held code | 2 mV | 0.24 mV | | 0.17 mV | 0.38 mV |
| 4, supply rejection (`psrr`) | 100 kHz | 30 dB | 55.5 dB | | 56.5 dB | 55.4 dB |
| noise (`noise`, stretch) | 10 Hz to 100 kHz | 50 uVrms | 129.9 uVrms | | 117.3 uVrms | 144.0 uVrms |
| 6, buffer margin (`stab_buf`) | into the extracted route and 2 pF | 55 deg | 67.6 deg | | 69.4 deg | 65.6 deg |
| core margin (`stab_core`) | core loop after release | 55 deg | 81.1 deg | | no figure | no figure |
| model (`model`) | model against transistors, -40 to 125 C | 2 mV | 0.33 mV | | no figure | 0.21 mV |
| offset at the corners | before calibration, no mismatch | -14 to 14 mV | 0.25 mV | | 0.25 mV | 0.27 mV |

Over the 12 mismatch seeds at tt, 11 drift runs give 0.19 to 1.52 % of
accuracy (sample 8 over the limit) and 6.2 to 45.3 ppm/C, and sample 4 has
no operating point in one DEM state; the amplifier's offset before
calibration spans -5.00 to +3.75 mV, and the core mirror ratios spread by
0.065 and 0.066 % (1 sigma) against 0.06 %. The controller's benches give no
failure and no unknown output, and the stock flow routes it with no
violation, 798.4 ns of setup slack and 0.095 ns of hold slack at the slow
and fast corners. The three planted faults are caught. `doc/cpu-times.md`
has the CPU time of each bench, `doc/datasheet.md` the datasheet and
`doc/cal-check.md` the calibration check.

## 3. Use

The two set-up commands are:

| command | what it does |
|---|---|
| `make sim` | builds the controller and runs the `system` bench at tt: output, settling time, supply current and final code |
| `make test` | builds the controller and the drawn leaves, runs the project's own layout rules and pytest, runs `signoff run` on every configuration in `signoff/` and prints `signoff/pending` |

`make logic` runs the controller's Icarus benches (self-check around a
behavioural analog side, and the reset test), `make flow` the stock
OpenROAD flow on the controller at the slow and fast corners, and `make
yield` the Monte Carlo of 10,000 dies on the model into `doc/yield.md`.
`make datasheet-plots` draws the curves of `doc/datasheet.md` from the runs
under `build/signoff` and needs matplotlib.
`make cal-check` runs the calibration bench with forced amplifier offsets and
records its result in `doc/cal-check.md`. `make review` runs the whole-circuit
cases of the design review into `doc/review-cases.md`, and `make crossings`
runs the short block benches at the crossed corners into `doc/crossings.md`.
`make layout` builds
the GDS of the drawn leaves from `layout/`, `make rules` measures LU.b and the
wide-metal spacings on them, and `make plots` renders the pictures in
`doc/`.

The project needs `signoff`, the sign-off command installed on the machine,
together with ngspice (with d_cosim and the Icarus shim), Icarus Verilog,
KLayout with its Python module, OpenROAD-flow-scripts under `$FLOW_HOME`
with OpenROAD and Yosys, and the IHP SG13G2 kit under `$PDK_ROOT`. The last line of `signoff run` is the
verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every
failing item is listed in `signoff/pending` with its reason.

## 4. Repository

| folder | contents |
|---|---|
| `spice/` | one subcircuit a file; `vref_rarray.spice` is typed out by `gen_rarray.py` |
| `layout/` | KLayout scripts of the drawn leaves (`vref_qarray`, `vref_rarray`, `vref_pair`, `vref_route`), the project's own rule script and the picture script |
| `rtl/` | the controller and its d_cosim wrapper |
| `tb/` | Icarus benches of the controller and their runner |
| `flow/` | the stock OpenROAD flow script, configuration and constraints of the controller |
| `benches/` | ngspice decks and command benches named in `signoff/vref.toml` |
| `numbat_vref/` | pi-model reduction of the route, curve figures, the model of errors and noise, its Monte Carlo, flow report figures |
| `tests/` | pytest tests; `cases/` holds the project's own inputs, `faults/` the planted faults |
| `signoff/` | configuration, the copy of the locked limits, `pending` |
| `doc/` | datasheet and its plot script, model and yield, design review table, design notes, bench CPU times, calibration check, crossings, layout pictures |
