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

The figures below are from the schematic (no layout is drawn yet), from the
second whole `signoff run signoff/vref.toml` of this tree unless the row says
otherwise. Rows that are not met, or not yet measured at every corner, are
listed with their reasons in `signoff/pending`.

| row | figure | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| function (`system`) | output after calibration | 591 to 609 mV | 601.8 mV, code 31 | 602.7 mV, code 31 | run stops (timestep) |
| 5, settling (`system`) | from ramp start to within 6 mV | 200 us | 148.5 us | 152.6 us | run stops |
| 7, supply current (`system`) | from VDDA after calibration | 60 uA | 44.1 uA | 40.4 uA | - |
| 3, line (`line`) | change from 2.3 to 3.6 V, live DEM | 2 mV | 1.04 mV | 0.15 mV | run stops |
| 4, rejection (`psrr`) | VDDA to vref at 100 kHz | 30 dB | 25.8 dB | 25.8 dB | operating point fails |
| 6, buffer margin (`stab_buf`) | into the route's pi load and 2 pF | 55 deg | 67.5 deg | 69.4 deg | 65.4 deg |
| core loop (`stab_core`) | phase margin after release | 55 deg | 83.0 deg at 11.2 kHz (1) | see pending | see pending |
| offset (`offset`) | amplifier offset before calibration, 12 seeds | reported | -1.99 to +3.04 mV | - | - |
| 1, 2 (`drift`) | accuracy and box drift, live DEM | 1.5 %, 75 ppm/C | see pending | see pending | see pending |
| start-up (`startup`) | output after a 1 ms ramp, -40 / 125 C | 591 to 609 mV | run stops at 670.5 / 982.5 us | 602.7 / 605.6 mV | run stops at 714.5 / 1036.5 us |

(1) `python3 benches/stab_core.py` run by hand with the sign-off header and
netlist of that run, after a fix to the bench's plot names; the sign-off run
itself read no value at tt.

The `system` run at tt took 525 s of CPU time (8.8 CPU-minutes, against a plan
of 5); `doc/cpu-times.md` has every bench. `make cal-check` results are in
`doc/cal-check.md`.

## 3. Use

The two set-up commands are:

| command | what it does |
|---|---|
| `make sim` | builds the controller and runs the `system` bench at tt: output, settling time, supply current and final code |
| `make test` | builds, runs pytest, runs `signoff run signoff/vref.toml` whole and prints `signoff/pending` |

`make cal-check` runs the calibration bench with forced amplifier offsets and
records its result in `doc/cal-check.md`.

The project needs `signoff`, the sign-off command installed on the machine,
together with ngspice (with d_cosim and the Icarus shim), Icarus Verilog and
the IHP SG13G2 kit under `$PDK_ROOT`. The last line of `signoff run` is the
verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every
failing item is listed in `signoff/pending` with its reason.

## 4. Repository

| folder | contents |
|---|---|
| `spice/` | one subcircuit a file; `vref_rarray.spice` is typed out by `gen_rarray.py` |
| `rtl/` | the controller and its d_cosim wrapper |
| `benches/` | ngspice decks and command benches named in `signoff/vref.toml` |
| `numbat_vref/` | pi-model reduction of the route, curve figures |
| `tests/` | pytest tests; `cases/` holds the project's own inputs |
| `signoff/` | configuration, the copy of the locked limits, `pending` |
| `doc/` | design review table, design notes, bench CPU times |
