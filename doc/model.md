# numbat-vref model of errors and noise

## 1. Design

The model (`numbat_vref/model.py`) predicts the reference's output against
temperature before and after the power-up calibration. It reads like the
core's equation,

    VREF(T) = (R2/R1)·[VBE1(T) + (R1/R0)·VT·ln 8]
              + g·(Vos + Vtrim(code)) + Vos,buf + mirror terms + DEM residue,

but it does not add the terms up. For each DEM state (unit s as Q1, the other
eight as Q2) it solves the branch equations of the core with the amplifier's
input error E = va - vb:

| equation | meaning |
|---|---|
| va = VBE_s(I_Q1) | Q1 with its own area draw |
| vb = va - E | the amplifier's offset and trim |
| I1 = va/R1a + I_Q1 | branch 1 |
| I_R0 = (1 + m2)·I1 - vb/R1b | branch 2 through M2 |
| V2 = vb - I_R0·R0 | the Q2 group's node (vq2) |
| I_R0 - I_qs = Σ(k ≠ s) I_k(V2) | the Q2 group, less the start-up block's draw |
| vout = (1 + m3)·I1·R2 + Vos,buf | M3 into R2, then the buffer |

The output over a rotation period is the mean of the nine states. Each term of
the equation above is then the output with that source present against the
output without it, and g is dVREF/dE. With ideal exponential units, equal
resistors and no mirror, buffer or start-up term, the solution is the bracket
exactly (`tests/test_model.py`).

## 2. Parameters

Every parameter comes from a block deck run through the corner's model header
and netlist by the `model` command bench (`benches/model.py`). The table below
lists them.

| parameter | deck | how |
|---|---|---|
| VBE of each of the nine units, 0.1 to 6.4 uA, -40 to 125 C in 1 K steps | `benches/model_npn.sp` | diode-connected units of `vref_qarray`, one source each |
| R0, R1a, R1b, R2, -40 to 125 C | `benches/model_res.sp` | `vref_rarray` with each end near its core voltage |
| m2 = I_M2/I_M1 - 1, m3 = I_M3/I_M1 - 1, I_qs, Vos,buf, mirror gm | `benches/core_open.sp` | core, start-up block and buffer with the loop opened at pg, read where va = vb, every 33 K |
| E at code 32, trim at codes 0 and 63 | `benches/offset.sp` | the offset bench at -40 C, the corner's temperature and 125 C |

The unit VBE is fitted as a cubic in ln I at each temperature for the mean of
the nine units, and each unit's area offset is its VBE against that mean over
the slope. Between the core and amplifier temperatures the values are
interpolated linearly. The comparator's offset is a parameter that no deck
sets (zero).

## 3. Calibration

The controller's search follows `rtl/vref_sar.sv`: the code starts at 32, each
bit from bit 5 down is set on trial, and it is kept when cmp = 0. In the model
cmp is the sign of the residue E(code) plus the comparator's offset, taken
through the sense of the trim (E rises with the code here), so that each kept
bit moves the residue towards zero. E(code) is linear between the offset
deck's codes 0, 32 and 63.

## 4. Figures at the corners

The tables of this section come from the tree before the DAC's half leg,
the level trim of R2 and the single core mirror devices (design notes 42 to
45), which moved the output down by about 3 mV. On the repaired tree the
clean-clone run of 101a633 gives err_mv = 0.306, 0.389 and 0.220 mV at tt,
ss_cold and ff_hot, where ss_cold now has transistor points; its per-point
tables were not copied here.

The figures below come from the model, fitted to block decks with the
extracted `vref_qarray`, `vref_rarray`, `vref_pair` and `vref_route` and the
other blocks as schematics, in one `signoff sim signoff/vref.toml model
--corner NAME --samples 0` run at each corner (the same figures came from
`model_blocks` runs at each corner).

| corner | code | residual E | g | before calibration | after calibration | after, -40 to 125 C | box drift |
|---|---|---|---|---|---|---|---|
| tt | 31 | -0.249 mV | -5.053 | 601.150 mV | 603.674 mV | 602.046 to 604.429 mV | 23.9 ppm/C |
| ss_cold | 31 | -0.293 mV | -5.051 | 602.093 mV | 604.844 mV | 604.844 to 609.463 mV | 46.1 ppm/C |
| ff_hot | 31 | -0.190 mV | -5.050 | 598.860 mV | 601.180 mV | 600.190 to 601.469 mV | 12.9 ppm/C |

The before and after columns are at the corner's own temperature. At ss_cold
the model puts the output 9.46 mV above 600 mV at its highest point, against
the 9 mV of row 1.

The same runs compared the model with the transistors of the drift
bench's held points (the code from a calibration transient of the whole
circuit with its controller, then each DEM state held and swept from -40 to
125 C), with the extracted leaves as above. The table below gives the
period means.

| corner | code, model and transistors | -40 C | 125 C | largest difference (err_mv) | CPU: block decks, transistors |
|---|---|---|---|---|---|
| tt | 31, 31 | 602.046 against 601.847 mV | 604.429 against 604.096 mV | 0.333 mV at 125 C | 27 s, 300 s |
| ff_hot | 31, 31 | 600.19 against 600.12 mV | 601.18 against 600.97 mV | 0.214 mV at 125 C | 25 s, 336 s |
| ss_cold | 31, 31 | 604.844 against 604.451 mV | no transistor figure | none | 35 s, stopped |

At ss_cold the held circuit's operating point at -40 C gave 604.451 mV in
DEM state 0, and its temperature sweep then stopped at its first point with
no operating point, so that run gives no err_mv. At tt the model stays 0.20
to 0.33 mV above the transistors over the whole range. The CI run of e6ae8f9 gave the same err_mv at tt and ff_hot and none at
ss_cold.

A later tt run, whose held points took the code from a DC search on the
held circuit in calibration instead of the transient, found code 29 and
read 607.36, 608.97 and 609.64 mV at -40, 27 and 125 C. The model at code
29 agreed within 0.336 mV, but its own code 31 put it 5.32 mV away, so
err_mv = 5.32 mV in that run (CPU 35 s for the block decks and 142 s for
the transistors).

The sensitivities below are the model's, at tt and 27 C.

| term | output change |
|---|---|
| E = va - vb | -5.053 mV per mV |
| m2 (M2/M1) | -9.494 mV per % |
| m3 (M3/M1) | +6.033 mV per % |
| R2 | +6.033 mV per % |
| R1b | -6.121 mV per % |
| R0 | -2.275 mV per % |
| R1a | +2.203 mV per % |
| buffer offset | +1 mV per mV |

Checks of these against transistor runs of the core are in `doc/yield.md`.

## 5. Noise

The model gives the white output noise density of each core source at the
calibration temperature: thermal noise of each resistor, shot noise of Q1
and the Q2 group, and 4kT·(2/3)·gm for each mirror branch, with gm from the
opened-loop deck. The amplifier's and the buffer's own noise is not in the
model; the `noise` bench holds it. The figures below come from the model at
tt and 27 C.

| source | density |
|---|---|
| R0 | 102.0 nV/√Hz |
| M2 | 90.4 nV/√Hz |
| R1b | 58.1 nV/√Hz |
| Q1 | 57.5 nV/√Hz |
| M3 | 57.1 nV/√Hz |
| Q2 | 50.5 nV/√Hz |
| R2 | 48.4 nV/√Hz |
| M1 | 33.3 nV/√Hz |
| R1a | 21.4 nV/√Hz |
| all, in quadrature | 187.0 nV/√Hz |

Flat from 10 Hz to 100 kHz this is 59.1 uVrms, an upper bound for the core,
because C_bg and the loop roll it off above about 10 kHz.

## 6. Limits of the model

The model holds the period mean over whole DEM periods, not the rotation
ripple, the handover charge or the loop's settling. The trim is linear in
the code, so DAC nonlinearity between codes 0, 32 and 63 is not held. The
amplifier's offset between the three temperatures of the offset deck is
interpolated linearly.
