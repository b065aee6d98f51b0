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

The figures below come from the whole `signoff run signoff/vref.toml` of a
`.ci/run` on a clean clone of commit bee1255, with an empty HOME, with the
extracted `vref_qarray`, `vref_rarray`, `vref_pair` and `vref_route` and the
other blocks as schematic. It ended SIGNOFF PASS on every configuration, in
57.0 minutes and 387.3 CPU-minutes; every whole-circuit run completed on
its first attempt, while the held live rotation at 125 C was repeated with
`reltol=1e-4` in 8 of the 12 mismatch samples (`signoff/pending`). Rows not met or not built are listed with their reasons
in `signoff/pending`.

| row | figure | limit | tt 27 C | tt -40 / 125 C | ss_cold -40 / 125 C | ff_hot -40 / 125 C |
|---|---|---|---|---|---|---|
| function (`system`) | output after calibration | 591 to 609 mV | 600.10 mV | 598.61 / 600.48 mV | 601.35 / 605.76 mV | 596.89 / 597.31 mV |
| 5, settling (`system`) | from ramp start to within 6 mV | 200 us | 47.8 us | 42.1 / 63.7 us | 58.8 / 87.3 us | 129.9 / 133.3 us |
| 7, supply current (`system`) | from VDDA after calibration | 60 uA | 45.1 uA | | | |
| start-up (`startup`) | output after a 1 ms ramp | 591 to 609 mV | | 598.60 / 600.47 mV | 601.34 / 605.77 mV | 596.88 / 597.30 mV |
| 1, accuracy (`drift`) | largest error, -40 to 125 C | 1.5 % | 0.23 % | | 0.96 % | 0.51 % |
| 2, drift (`drift`) | box method, -40 to 125 C | 75 ppm/C | 19.8 ppm/C | | 43.8 ppm/C | 9.9 ppm/C |
| 3, line (`line`) | 2.3 to 3.6 V, held code | 2 mV | 0.19 mV | | 0.10 mV | 0.40 mV |
| 4, supply rejection (`psrr`) | 100 kHz | 30 dB | 55.6 dB | | 56.6 dB | 55.6 dB |
| noise (`noise`, stretch) | 10 Hz to 100 kHz | 50 uVrms | 129.7 uVrms | | 117.1 uVrms | 143.7 uVrms |
| 6, buffer margin (`stab_buf`) | into the extracted route and 2 pF | 55 deg | 67.5 deg | | 69.1 deg | 65.9 deg |
| core margin (`stab_core`) | core loop after release | 55 deg | 73.6 deg | | 75.3 deg | 73.2 deg |
| model (`model`) | model against transistors, -40 to 125 C | 2 mV | 0.31 mV | | 0.39 mV | 0.22 mV |
| offset at the corners | before calibration, no mismatch | -14 to 14 mV | 0.38 mV | | 0.39 mV | 0.39 mV |

The nominal die reads 600.10 mV at tt and 27 C, and the worst corner,
ss_cold at 125 C, reads 605.76 mV in `system` and 605.75 mV held after a
-40 C calibration, 3.2 mV inside the 609 mV edge of row 1. Every run ended
on code 31. Over the 12 mismatch seeds at tt the drift runs give 0.22 to
0.66 % of accuracy and 10.9 to 27.9 ppm/C, with a half ripple of the
rotation of 0.11 to 0.40 mV; the amplifier's offset before calibration
spans -4.88 to +3.88 mV, and the core mirror ratios spread by 0.039 and
0.050 % (1 sigma) against 0.06 %. The held benches agree with `system`
within 0.05 mV at every corner and temperature end (`doc/held-vs-system.md`,
from the run of 101a633; in the run of bee1255 the largest difference is
0.041 mV, ff_hot at -40 C).
The controller's benches give no failure and no unknown output, and the
stock flow routes it with no violation, 798.4 ns of setup slack and
0.095 ns of hold slack at the slow and fast corners. In that run the four planted faults (core_m3_finger, dem_skips_unit,
ea_load_fingers and qarray_short_strips) were caught. `doc/cpu-times.md` has the CPU time of each bench, `doc/datasheet.md`
the datasheet and `doc/cal-check.md` the calibration check.

## 3. Use

The two set-up commands are:

| command | what it does |
|---|---|
| `make sim` | builds the controller and runs the `system` bench at tt: output, settling time, supply current and final code |
| `make test` | builds the controller and the drawn leaves, runs the project's own layout rules and pytest, runs `signoff run` on every configuration in `signoff/` and prints `signoff/pending` |

`make logic` runs the controller's Icarus benches (self-check around a
behavioural analog side, and the reset test), `make flow` the stock
OpenROAD flow on the controller at the slow and fast corners, and `make
yield` the Monte Carlo of 10,000 dies on the model at each corner into
`doc/yield.md`.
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
| `doc/` | datasheet and its plot script, model and yield, design review table, design notes, bench CPU times, calibration check, held against whole-circuit table, crossings, layout pictures |
