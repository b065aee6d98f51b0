# numbat-vref crossed corners

The three locked corners pair slow MOS with the low supply, -40 C and the
worst-case passives and hbt, and fast MOS with the high supply, 125 C and the
best-case ones. The crossed corners below pair them the other way, and each
block's shortest bench was run once at each of them, outside CI. The figures
come from one run of `python3 benches/crossings.py --jobs 1` (what `make
crossings` runs with two processes) on commit d3e7a18, and each row says
whether its netlist was extracted or schematic.

## 1. Crossed corners

The four crossed corners are given in the table below. The logic rail is
moved to the same end of its range as the analog rail, so crossing (a) runs
VDDL at 1.32 V and crossing (b) at 1.08 V.

| corner | crossing | MOS | VDDA | VDDL | temperature | res, cap, hbt |
|---|---|---|---|---|---|---|
| `ss_cold_3v6` | (a) slow and cold at the high supply | ss | 3.6 V | 1.32 V | -40 C | wcs |
| `ff_hot_2v3` | (b) fast and hot at the low supply | ff | 2.3 V | 1.08 V | 125 C | bcs |
| `ss_cold_bcs` | (c) passives and hbt against the MOS | ss | 2.3 V | 1.08 V | -40 C | bcs |
| `ff_hot_wcs` | (c) passives and hbt against the MOS | ff | 3.6 V | 1.32 V | 125 C | wcs |

## 2. Method

Each short bench is run with `signoff sim` at one crossed corner at a time.
The configuration it runs on is written by benches/crossings.py into
build/crossings/ and holds only an include of the configuration that owns
the bench, together with the four corners above. The rows and their limits
are therefore the ones of that configuration (`pm_buf` of the locked
limits, `offset_corners` of the whole-circuit configuration, and the own row
of each drawn leaf), and signoff judges each of them. No configuration is
added to signoff/, so the CI run of every configuration there is unchanged.

The calibration is checked as in `make cal-check`. The whole circuit runs as
schematic with its controller, once with no forced offset (the base) and
once with +3.1 mV forced at the inverting gates of the input pair through
10 kohm. The case passes when its final code lies within one code of the
base code plus the forced offset over the trim step at the run's own bias.

## 3. Results

The results of every bench at every crossed corner are listed in the table
below. The drawn leaves are extracted with wire resistance, except
`vref_qarray`, whose extraction is capacitance only.

| block | bench | crossing | figure | limit | met | netlist | command |
|---|---|---|---|---|---|---|---|
| `vref_qarray` | `dvbe` | (a) `ss_cold_3v6` | dvbe_ratio = 1.01304 | 1.00 to 1.05 | yes | extracted | `signoff sim build/crossings/vref_qarray_crossings.toml dvbe --corner ss_cold_3v6 --samples 0` |
| `vref_qarray` | `dvbe` | (b) `ff_hot_2v3` | dvbe_ratio = 1.04072 | 1.00 to 1.05 | yes | extracted | `signoff sim build/crossings/vref_qarray_crossings.toml dvbe --corner ff_hot_2v3 --samples 0` |
| `vref_qarray` | `dvbe` | (c) `ss_cold_bcs` | dvbe_ratio = 1.01242 | 1.00 to 1.05 | yes | extracted | `signoff sim build/crossings/vref_qarray_crossings.toml dvbe --corner ss_cold_bcs --samples 0` |
| `vref_qarray` | `dvbe` | (c) `ff_hot_wcs` | dvbe_ratio = 1.04108 | 1.00 to 1.05 | yes | extracted | `signoff sim build/crossings/vref_qarray_crossings.toml dvbe --corner ff_hot_wcs --samples 0` |
| `vref_rarray` | `rarray_ratio` | (a) `ss_cold_3v6` | r2_r0 = 3.85929 | 3.855 to 3.863 | yes | extracted | `signoff sim build/crossings/vref_rarray_crossings.toml rarray_ratio --corner ss_cold_3v6 --samples 0` |
| `vref_rarray` | `rarray_ratio` | (b) `ff_hot_2v3` | r2_r0 = 3.85920 | 3.855 to 3.863 | yes | extracted | `signoff sim build/crossings/vref_rarray_crossings.toml rarray_ratio --corner ff_hot_2v3 --samples 0` |
| `vref_rarray` | `rarray_ratio` | (c) `ss_cold_bcs` | r2_r0 = 3.85922 | 3.855 to 3.863 | yes | extracted | `signoff sim build/crossings/vref_rarray_crossings.toml rarray_ratio --corner ss_cold_bcs --samples 0` |
| `vref_rarray` | `rarray_ratio` | (c) `ff_hot_wcs` | r2_r0 = 3.85927 | 3.855 to 3.863 | yes | extracted | `signoff sim build/crossings/vref_rarray_crossings.toml rarray_ratio --corner ff_hot_wcs --samples 0` |
| `vref_pair` | `pair_offset` | (a) `ss_cold_3v6` | pair_vos = 0.00103 mV | -0.05 to 0.05 mV | yes | extracted | `signoff sim build/crossings/vref_pair_crossings.toml pair_offset --corner ss_cold_3v6 --samples 0` |
| `vref_pair` | `pair_offset` | (b) `ff_hot_2v3` | pair_vos = 0.00107 mV | -0.05 to 0.05 mV | yes | extracted | `signoff sim build/crossings/vref_pair_crossings.toml pair_offset --corner ff_hot_2v3 --samples 0` |
| `vref_pair` | `pair_offset` | (c) `ss_cold_bcs` | pair_vos = 0.00103 mV | -0.05 to 0.05 mV | yes | extracted | `signoff sim build/crossings/vref_pair_crossings.toml pair_offset --corner ss_cold_bcs --samples 0` |
| `vref_pair` | `pair_offset` | (c) `ff_hot_wcs` | pair_vos = 0.00107 mV | -0.05 to 0.05 mV | yes | extracted | `signoff sim build/crossings/vref_pair_crossings.toml pair_offset --corner ff_hot_wcs --samples 0` |
| `vref_route` | `route_y` | (a) `ss_cold_3v6` | route_c = 294 fF | 150 to 400 fF | yes | extracted | `signoff sim build/crossings/vref_route_crossings.toml route_y --corner ss_cold_3v6 --samples 0` |
| `vref_route` | `route_y` | (b) `ff_hot_2v3` | route_c = 294 fF | 150 to 400 fF | yes | extracted | `signoff sim build/crossings/vref_route_crossings.toml route_y --corner ff_hot_2v3 --samples 0` |
| `vref_route` | `route_y` | (c) `ss_cold_bcs` | route_c = 294 fF | 150 to 400 fF | yes | extracted | `signoff sim build/crossings/vref_route_crossings.toml route_y --corner ss_cold_bcs --samples 0` |
| `vref_route` | `route_y` | (c) `ff_hot_wcs` | route_c = 294 fF | 150 to 400 fF | yes | extracted | `signoff sim build/crossings/vref_route_crossings.toml route_y --corner ff_hot_wcs --samples 0` |
| `vref_buf`, `vref_route` | `stab_buf` | (a) `ss_cold_3v6` | pm_buf = 69.07 deg | at least 55 deg | yes | route extracted, buffer schematic | `signoff sim build/crossings/vref_crossings.toml stab_buf --corner ss_cold_3v6 --samples 0` |
| `vref_buf`, `vref_route` | `stab_buf` | (b) `ff_hot_2v3` | pm_buf = 65.88 deg | at least 55 deg | yes | route extracted, buffer schematic | `signoff sim build/crossings/vref_crossings.toml stab_buf --corner ff_hot_2v3 --samples 0` |
| `vref_buf`, `vref_route` | `stab_buf` | (c) `ss_cold_bcs` | pm_buf = 66.52 deg | at least 55 deg | yes | route extracted, buffer schematic | `signoff sim build/crossings/vref_crossings.toml stab_buf --corner ss_cold_bcs --samples 0` |
| `vref_buf`, `vref_route` | `stab_buf` | (c) `ff_hot_wcs` | pm_buf = 68.28 deg | at least 55 deg | yes | route extracted, buffer schematic | `signoff sim build/crossings/vref_crossings.toml stab_buf --corner ff_hot_wcs --samples 0` |
| `vref_ea`, `vref_dac` | `offset` | (a) `ss_cold_3v6` | offset_corners = 0.415 mV | -14 to 14 mV | yes | pair extracted, amplifier and DAC schematic | `signoff sim build/crossings/vref_crossings.toml offset --corner ss_cold_3v6 --samples 0` |
| `vref_ea`, `vref_dac` | `offset` | (b) `ff_hot_2v3` | offset_corners = 0.330 mV | -14 to 14 mV | yes | pair extracted, amplifier and DAC schematic | `signoff sim build/crossings/vref_crossings.toml offset --corner ff_hot_2v3 --samples 0` |
| `vref_ea`, `vref_dac` | `offset` | (c) `ss_cold_bcs` | offset_corners = 0.321 mV | -14 to 14 mV | yes | pair extracted, amplifier and DAC schematic | `signoff sim build/crossings/vref_crossings.toml offset --corner ss_cold_bcs --samples 0` |
| `vref_ea`, `vref_dac` | `offset` | (c) `ff_hot_wcs` | offset_corners = 0.461 mV | -14 to 14 mV | yes | pair extracted, amplifier and DAC schematic | `signoff sim build/crossings/vref_crossings.toml offset --corner ff_hot_wcs --samples 0` |
| `vref_ea`, `vref_dac`, `vref_cmp`, controller | cal-check, +3.1 mV | (a) `ss_cold_3v6` | code 37, ideal 37 (base 31, step 0.552 mV) | within one code | yes | schematic | `python3 benches/crossings.py --part cal --corner ss_cold_3v6` |
| `vref_ea`, `vref_dac`, `vref_cmp`, controller | cal-check, +3.1 mV | (b) `ff_hot_2v3` | code 37, ideal 37 (base 31, step 0.544 mV) | within one code | yes | schematic | `python3 benches/crossings.py --part cal --corner ff_hot_2v3` |
| `vref_ea`, `vref_dac`, `vref_cmp`, controller | cal-check, +3.1 mV | (c) `ss_cold_bcs` | code 37, ideal 37 (base 31, step 0.545 mV) | within one code | yes | schematic | `python3 benches/crossings.py --part cal --corner ss_cold_bcs` |
| `vref_ea`, `vref_dac`, `vref_cmp`, controller | cal-check, +3.1 mV | (c) `ff_hot_wcs` | code 37, ideal 37 (base 31, step 0.552 mV) | within one code | yes | schematic | `python3 benches/crossings.py --part cal --corner ff_hot_wcs` |

Every block bench meets its row at every crossed corner, and every
cal-check case ends on its ideal code with both transients complete. Some
figures do not move with the crossing because the bench does not reach
what is crossed. `vref_qarray` and `vref_rarray` have no supply, so
crossing (a) gives the figures of `ss_cold`. The `pair_offset` bench feeds
the pair from its own tail current and holds both drains, so neither the
supply nor the passives move it. The route capacitance is one extracted
netlist at every corner.

## 4. Trim span of the offset bench

The `offset` bench also prints the DAC's trim at codes 0 and 63, which the
table below gives beside the locked corners. The locked corners' figures
come from the `offset` runs of the clean-clone CI run of commit bee1255,
whose netlists are those of this record, with the amplifier and DAC as
schematic and the pair extracted.

| corner | trim at code 0 | trim at code 63 |
|---|---|---|
| `tt` | -15.56 mV | 15.88 mV |
| `ss_cold` | -16.97 mV | 17.28 mV |
| `ff_hot` | -14.27 mV | 14.66 mV |
| `ss_cold_3v6` | -16.93 mV | 17.28 mV |
| `ff_hot_2v3` | -14.34 mV | 14.62 mV |
| `ss_cold_bcs` | -13.89 mV | 14.15 mV |
| `ff_hot_wcs` | -17.44 mV | 17.89 mV |

The centre of the span sits 0.13 to 0.23 mV above zero, as the DAC's half
leg is on in run (design note 42). The narrowest is at `ss_cold_bcs`, whose
negative end lies 0.11 mV inside the -14 mV bound of `offset_corners`,
which is meant to keep the offset inside the span. The bench biases the
DAC from a fixed 4 uA unit, so its span follows the trim resistor Rs alone,
and the best-case rppd narrows it. In the whole circuit the core sets the
unit current through R0 and R1, which move with Rs, and the cal-check run
at `ss_cold_bcs` settles to a step of 0.545 mV against 0.549 mV at tt.
The offsets of the 12 mismatch seeds span -4.88 to +3.88 mV.

## 5. Calibration runs at the crossings

In the record before this one the base case at `ff_hot_2v3` and the forced
case at `ss_cold_3v6` stopped with "timestep too small" in an npn unit,
the error of design note 7, before `done`. With the repairs of design notes
41 to 45 and the comparator's tail of note 54, all eight transients of
this record ran to their end.

## 6. Blocks and benches not run

The blocks and benches in the table below have no figure at the crossed
corners.

| block or bench | reason |
|---|---|
| `vref_startup` | It has no short bench of its own. Its start-up is shown only by the whole-circuit `startup` bench. |
| `vref_lsup` (up-shifters) | It has no short bench of its own and runs only inside the cal-check cases. |
| `stab_core`, `psrr`, `noise` | They rest on the held circuit of the calibrated die and are not part of this record; they run at the three locked corners in CI. |
| `system`, `startup`, `drift`, `line` | Whole-circuit and held-circuit benches, too long for this record; they run at the three locked corners in CI. |

## 7. Running the crossings

`make crossings` runs every case above. The run of this record took 30
minutes of wall time with one process, beside `make cal-check` and `make
review` on the same machine; its CPU time was not measured. The
configurations in build/crossings/ are generated on every run and are not
committed.
