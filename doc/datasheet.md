# numbat-vref datasheet

numbat-vref is a 600 mV current-mode (Banba) bandgap reference for IHP
SG13G2 that nulls its own error-amplifier offset at every power-up. The
analog blocks run from VDDA = 2.3 to 3.6 V on sg13_hv devices and the
controller runs from VDDL = 1.08 to 1.32 V. A 6-bit trim, found by a
successive-approximation controller, cancels the amplifier's offset before
the loop is closed. After release the Q1 role rotates among nine npn13G2
units on every clock (dynamic element matching, DEM), so the kit's 10 %
area sigma of each unit averages out over a period.

## 1. Block diagram

The blocks and their main nets are shown below. Every analog block mirrors
`pg`, and the controller reaches the analog switches through up-shifters.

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

## 2. Pins

The pins of `vref_top` (spice/vref_top.spice) are listed below. Logic pins
are on VDDL and pass through kit standard cells.

| pin | direction | rail | function |
|---|---|---|---|
| `vdda` | supply | 2.3 to 3.6 V | analog supply |
| `vddl` | supply | 1.08 to 1.32 V | controller and the low side of the shifters |
| `vss` | ground | | common ground |
| `clk` | input | VDDL | 1 MHz clock of the sequence and of the DEM rotation |
| `rst_n` | input | VDDL | asynchronous reset, active low, restarts calibration |
| `vref` | output | VDDA | 600 mV at the far end of the route, for 2 pF of consumers |
| `done` | output | VDDL | asserted once the code is held and the loop is closed |
| `code[5:0]` | output | VDDL | trim code found by calibration |

The controller (rtl/vref_sar.sv) sits inside `vref_top`. Its ports and
reset values are given in the next table.

| port | direction | reset | function |
|---|---|---|---|
| `clk` | input | | clock |
| `rst_n` | input | | asynchronous reset, active low |
| `cmp` | input | | comparator decision, down-shifted from `vref_cmp` |
| `ready` | input | | core current and bias settled, from `vref_startup`, synchronised by two flops |
| `code[5:0]` | output | 100000 | trim code to `vref_dac` |
| `cal` | output | 1 | amplifier inputs shorted at `va`, `pg` held by `pg_cal` |
| `irst` | output | 1 | reset of both ends of the Miller capacitor |
| `strobe` | output | 0 | comparator strobe |
| `sel[8:0]` | output | 000000001 | one-hot choice of the Q1 unit |
| `done` | output | 0 | calibration finished |

## 3. Operation

VDDA rises with `cal` and `irst` asserted from reset. The start-up block
kicks the core out of its zero-current state and raises `ready` once the
core current is near its operating point, the calibration bias has settled
and the kick is off. The controller then waits 16 cycles under the
calibration bias.

During calibration the amplifier's non-inverting input is switched from `vb`
to `va`, so both inputs sit on the core's operating node, and `pg` is held
by the replica `pg_cal`. The comparator reads the amplifier's open-loop
output against `pg_cal`. Each of the six bits takes 16 cycles. In the first
cycle the trial bit is set and `irst` resets both ends of the Miller
capacitor, the amplifier then integrates the residue for 14 cycles, and
`strobe` fires in the last one. The bit is kept or cleared on the following
edge. The search keeps the highest code that leaves the residue on one
side. A half-weight leg of the DAC sits on `trimn` during the search and on
`trimp` from release, so the run trim is the found code's plus half a step
and the residue lies within half a step either side (about 0.27 mV at the
amplifier input, 1.4 mV at the output).

On release the code is held and `cal` falls while `irst` is still asserted.
One cycle later `irst` falls and `done` rises. The loop is then closed with
`vb` on the non-inverting input, and the Q1 role advances by one unit on
every clock. The pointer reloads unit 0 after unit 8, so a state with two
units or none in the Q1 role clears within one period. A loss of `ready`
or a low `rst_n` restarts the calibration from the top.

The sequence at 1 MHz is summarised below.

| phase | cycles | state |
|---|---|---|
| ramp | | VDDA rises; `cal` and `irst` asserted |
| wait | until `ready`, then 2 + 1 | two-flop synchroniser, then one cycle to enter settling |
| settle | 16 | calibration bias settles |
| bits 5 to 0 | 6 × 16 | reset, integration, strobe, decision |
| release | 2 | `cal` falls, then `irst` falls and `done` rises |
| run | | loop closed, DEM rotation one unit a cycle |

## 4. Electrical characteristics

The figures below come from the whole `signoff run signoff/vref.toml` of a
`.ci/run` on a clean clone of commit bee1255. In it `vref_qarray`,
`vref_rarray`, `vref_pair` and `vref_route` are extracted and the other
blocks are schematic. Every whole-circuit run completed on its first
attempt; the held live rotation at 125 C was repeated with `reltol=1e-4`
in 8 of the 12 mismatch samples.

The corners are tt (3.3 V, 27 C, typical passives), ss_cold (2.3 V, -40 C,
wcs) and ff_hot (3.6 V, 125 C, bcs). The system and start-up rows are also
run at -40 and 125 C at every corner.

| row | figure | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| function | output after calibration, corner temperature | 591 to 609 mV | 600.10 mV | 601.35 mV | 597.31 mV |
| function | output after calibration, -40 / 125 C | 591 to 609 mV | 598.61 / 600.48 mV | 601.35 / 605.76 mV | 596.89 / 597.31 mV |
| 1, accuracy | largest error from -40 to 125 C | 1.5 % | 0.23 % | 0.96 % | 0.51 % |
| 2, drift | box method, -40 to 125 C | 75 ppm/C | 19.8 ppm/C | 43.8 ppm/C | 9.9 ppm/C |
| 3, line | 2.3 to 3.6 V, held code | 2 mV | 0.19 mV | 0.10 mV | 0.40 mV |
| 4, supply rejection | at 100 kHz | 30 dB | 55.6 dB | 56.6 dB | 55.6 dB |
| 5, settling | ramp start to within 6 mV, corner temperature | 200 us | 47.8 us | 58.8 us | 133.3 us |
| 5, settling | -40 / 125 C | 200 us | 42.1 / 63.7 us | 58.8 / 87.3 us | 129.9 / 133.3 us |
| 6, buffer margin | into the extracted route and 2 pF | 55 deg | 67.5 deg | 69.1 deg | 65.9 deg |
| 7, supply current | from VDDA after calibration | 60 uA | 45.1 uA | 41.3 uA | 49.0 uA |
| start-up | output after a 1 ms ramp, -40 / 125 C | 591 to 609 mV | 598.60 / 600.47 mV | 601.34 / 605.77 mV | 596.88 / 597.30 mV |
| core margin | core loop, closed after calibration | 55 deg | 73.6 deg | 75.3 deg | 73.2 deg |
| noise (stretch) | 10 Hz to 100 kHz, from .noise | 50 uVrms | 129.7 uVrms | 117.1 uVrms | 143.7 uVrms |
| model | model against transistors | 2 mV | 0.31 mV | 0.39 mV | 0.22 mV |
| offset | before calibration, no mismatch | -14 to 14 mV | 0.38 mV | 0.39 mV | 0.39 mV |
| | calibration code | | 31 | 31 | 31 |
| | `done` after the ramp starts | | 125.5 us | 135.5 us | 129.5 us |

The supply current is bounded at tt alone; the ss_cold and ff_hot figures
are printed by the same runs. The held benches calibrate with the
controller at the corner's own temperature, hold the code and take the nine
DEM states through temperature and supply, driven through the IP's own kit
buffers and up-shifters (design notes 46 to 49). Row 1 moves the static
period means by the shift that a live rotation shows at each temperature
end and adds its half ripple either side. The held output agrees with the
whole circuit within 0.05 mV at every corner and temperature end
(`doc/held-vs-system.md`).

The mismatch run holds 12 fixed seeds at tt. Its figures are given below.

| row | figure | limit | 12 samples |
|---|---|---|---|
| 1, accuracy | largest error from -40 to 125 C | 1.5 % | 0.22 to 0.66 % |
| 2, drift | box method, -40 to 125 C | 75 ppm/C | 10.9 to 27.9 ppm/C |
| ripple | half peak-to-peak of the rotation, both temperature ends | 0.5 mV (plan) | 0.11 to 0.40 mV |
| offset | before calibration | reported | -4.88 to +3.88 mV |
| mirror | M2/M1 and M3/M1, 1 sigma | 0.06 % | 0.039 and 0.050 % |

## 5. Typical curves

The pictures of this section are drawn by `doc/plots.py` (`make
datasheet-plots`) from the run folders under build/signoff. The script
runs again the decks that keep no curve (system, psrr, stab_buf), each with
its own `wrdata`, in build/plots. They were drawn from the CI run of commit
e6ae8f9 and its decks, before the level, kick, mirror and held-bench
repairs of design notes 41 to 53, and were not drawn again for the figures
of section 4, so their levels sit about 3 mV above those of section 4 and
ss_cold has no transistor curve in them.

### 5.1 Output against temperature

![Output against temperature](datasheet_drift.png)

Mean of the nine static DEM states against temperature after calibration
at the corner's own temperature, from the state sweeps of the `drift` bench
(CI run of e6ae8f9, extracted leaves). The heavy lines are tt (code 31)
and ff_hot (code 31), the grey ones 11 of the 12 mismatch samples at tt
(codes 27 to 37; sample 4 gives no curve). The curves are static means and
leave out the rotation shift of section 4. The dashed lines are the model's
output after calibration from the `model` bench of the same run, the only
curve at ss_cold. The dotted lines are the ±1.5 % limits.

### 5.2 Start-up and calibration

![Start-up and calibration at tt](datasheet_startup.png)

Output, VDDA, `done` and the code of the `system` deck at tt and 27 C (CI
run of e6ae8f9, extracted leaves), run again with a `wrdata` of those
vectors. VDDA rises in 10 us, the code settles on 31 and `done` rises at
127.5 us. The output is within 6 mV of its final 603.0 mV from 48.1 us.

### 5.3 Supply rejection

![Supply rejection at tt](datasheet_psrr.png)

Rejection from VDDA to `vref` at tt with the code held at 31 and DEM state
0, from the held AC deck of the `psrr` bench (CI run of e6ae8f9, extracted
leaves), run again with a `wrdata` of the rejection. It is 55.5 dB at 100
kHz, and the dotted line is the 30 dB limit.

### 5.4 Buffer loop gain

![Buffer loop gain at tt](datasheet_loop.png)

Loop gain of `vref_buf` into the route's pi model and 2 pF at tt, by double
injection at the buffer's feedback wire, from the `stab_buf` deck (CI run
of e6ae8f9, route extracted, buffer schematic) run again with a `wrdata` of
the gain and phase. The dotted line of the phase panel sits at -125
degrees, which leaves the 55 degree limit. The margin is 67.6 degrees at
3.13 MHz.

## 6. Model

The model of errors and noise (`numbat_vref/model.py`, described in
`doc/model.md`) solves the core's branch equations for each DEM state with
every parameter taken from block decks at the same corner, and follows the
controller's search. The `model` bench compares its calibrated output with
the transistors' held points from -40 to 125 C. The table below gives its
largest differences from the CI run of section 4. The codes come from
`signoff sim signoff/vref.toml model --corner C --samples 0` at each corner
on commit a26ceca, whose simulation sources are those of bee1255; they gave
the same largest differences.

| corner | model / transistor code | largest difference | limit |
|---|---|---|---|
| tt | 31 / 31 | 0.31 mV | 2 mV |
| ss_cold | 31 / 31 | 0.39 mV | 2 mV |
| ff_hot | 31 / 31 | 0.22 mV | 2 mV |

`make yield` runs 10,000 dies on the model at each corner with the spreads
of 12 mismatch samples of the block decks (`doc/yield.md`, block decks of
commit 2aab066, before the single core mirror devices of design note 45).
Within ±1.5 % lie 100.00 % of the dies at tt and ff_hot and 95.54 % at
ss_cold (worst die 2.014 %), and within 75 ppm/C lie all of them at each
corner. The 10,000 dies at tt took 1.4 CPU-seconds against 333.4 for one
transistor drift run at tt in the same script run. The comparator's offset
is not drawn there.

## 7. Output route

The output reaches its consumers and the 60 um observation pad over a
Metal2 route 2 um wide and 1002 um long, over a Metal1 shield on `vss`,
behind a 2 kohm rppd isolation resistor. The `route_y` deck gives the
extracted route's Y parameters from 1 kHz to 10 GHz, and
`numbat_vref/pi.py` reduces them to a pi model (y_s = -Y12, y_p1 = Y11 +
Y12, y_p2 = Y22 + Y12). The pad's C(f) = -1/(2 pi f Im(1/Y11)) is taken on
the one-port with port a open. The pi model lumped at 1 MHz is given below
for each corner (the `stab_buf` runs of the CI run of e6ae8f9, route
extracted).

| element | tt | ss_cold | ff_hot |
|---|---|---|---|
| series R | 2021.8 ohm | 2197.1 ohm | 1860.9 ohm |
| shunt at the buffer (a) | 4.13 fF | 3.98 fF | 4.30 fF |
| shunt at the pad (b) | 289.9 fF | 290.0 fF | 289.7 fF |
| total C at 1 kHz | 294.0 fF | 294.0 fF | 294.0 fF |

![Route capacitance against frequency](datasheet_route_c.png)

C(f) at the pad and the sum of the pi model's shunts at tt, with the series
R below, from the `route_y.txt` and `route_c.txt` of the `stab_buf` run at
tt (CI run of e6ae8f9, extracted).

## 8. Layout

The four drawn leaves are shown below, as rendered by `layout/plot.py`
(`make plots`) from their GDS.

| leaf | contents |
|---|---|
| `vref_qarray` | nine npn13G2 units with a dummy ring |
| `vref_rarray` | rppd units of R0, R1 and R2, common-centroid |
| `vref_pair` | the amplifier's hv PMOS input pair with dummies |
| `vref_route` | isolation resistor, 1 mm route and 60 um pad |

![vref_qarray](layout_vref_qarray.png)

![vref_rarray](layout_vref_rarray.png)

![vref_pair](layout_vref_pair.png)

![vref_route](layout_vref_route.png)

## 9. Rows not met

Every binding row of the specification is met in the run of section 4. The
rows below are the stretch row and the project's own open items in
signoff/pending.

| item | limit | best figure | open because |
|---|---|---|---|
| noise (stretch) | 50 uVrms | 117.1 uVrms at ss_cold | set by the amplifier's output mirrors and out of reach at the planned currents (R8) |
| drift (stretch) | 40 ppm/C | 9.9 ppm/C at ff_hot, 43.8 ppm/C at ss_cold | the ss tilt (design note 52) |
| CPU budget | 240 CPU-minutes | 387.3 CPU-minutes | start-up runs of 1 ms at six corners and temperatures, and the held benches (doc/cpu-times.md) |

The ripple-path AC run, `ready` settling and supply threshold, the review
case that stopped (r6), the calibration check's four listed misses of the
residue, the DEM handover, the buffer bench's bias and the extracted
array's self-heating flag are listed in signoff/pending with their
reasons.
