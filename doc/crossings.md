# numbat-vref crossed corners

The three locked corners pair slow MOS with the low supply, -40 C and the
worst-case passives and hbt, and fast MOS with the high supply, 125 C and the
best-case ones. The crossed corners below pair them the other way, and each
block's shortest bench was run once at each of them, outside CI. The figures
come from one run of `make crossings` (benches/crossings.py) on this tree,
except where a row or table names another command, and each row says whether
its netlist was extracted or schematic.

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
| `vref_rarray` | `rarray_ratio` | (a) `ss_cold_3v6` | r2_r0 = 3.87434 | 3.871 to 3.879 | yes | extracted | `signoff sim build/crossings/vref_rarray_crossings.toml rarray_ratio --corner ss_cold_3v6 --samples 0` |
| `vref_rarray` | `rarray_ratio` | (b) `ff_hot_2v3` | r2_r0 = 3.87422 | 3.871 to 3.879 | yes | extracted | `signoff sim build/crossings/vref_rarray_crossings.toml rarray_ratio --corner ff_hot_2v3 --samples 0` |
| `vref_rarray` | `rarray_ratio` | (c) `ss_cold_bcs` | r2_r0 = 3.8742 | 3.871 to 3.879 | yes | extracted | `signoff sim build/crossings/vref_rarray_crossings.toml rarray_ratio --corner ss_cold_bcs --samples 0` |
| `vref_rarray` | `rarray_ratio` | (c) `ff_hot_wcs` | r2_r0 = 3.87436 | 3.871 to 3.879 | yes | extracted | `signoff sim build/crossings/vref_rarray_crossings.toml rarray_ratio --corner ff_hot_wcs --samples 0` |
| `vref_pair` | `pair_offset` | (a) `ss_cold_3v6` | pair_vos = 0.00103 mV | -0.05 to 0.05 mV | yes | extracted | `signoff sim build/crossings/vref_pair_crossings.toml pair_offset --corner ss_cold_3v6 --samples 0` |
| `vref_pair` | `pair_offset` | (b) `ff_hot_2v3` | pair_vos = 0.00107 mV | -0.05 to 0.05 mV | yes | extracted | `signoff sim build/crossings/vref_pair_crossings.toml pair_offset --corner ff_hot_2v3 --samples 0` |
| `vref_pair` | `pair_offset` | (c) `ss_cold_bcs` | pair_vos = 0.00103 mV | -0.05 to 0.05 mV | yes | extracted | `signoff sim build/crossings/vref_pair_crossings.toml pair_offset --corner ss_cold_bcs --samples 0` |
| `vref_pair` | `pair_offset` | (c) `ff_hot_wcs` | pair_vos = 0.00107 mV | -0.05 to 0.05 mV | yes | extracted | `signoff sim build/crossings/vref_pair_crossings.toml pair_offset --corner ff_hot_wcs --samples 0` |
| `vref_route` | `route_y` | (a) `ss_cold_3v6` | route_c = 294 fF | 150 to 400 fF | yes | extracted | `signoff sim build/crossings/vref_route_crossings.toml route_y --corner ss_cold_3v6 --samples 0` |
| `vref_route` | `route_y` | (b) `ff_hot_2v3` | route_c = 294 fF | 150 to 400 fF | yes | extracted | `signoff sim build/crossings/vref_route_crossings.toml route_y --corner ff_hot_2v3 --samples 0` |
| `vref_route` | `route_y` | (c) `ss_cold_bcs` | route_c = 294 fF | 150 to 400 fF | yes | extracted | `signoff sim build/crossings/vref_route_crossings.toml route_y --corner ss_cold_bcs --samples 0` |
| `vref_route` | `route_y` | (c) `ff_hot_wcs` | route_c = 294 fF | 150 to 400 fF | yes | extracted | `signoff sim build/crossings/vref_route_crossings.toml route_y --corner ff_hot_wcs --samples 0` |
| `vref_buf`, `vref_route` | `stab_buf` | (a) `ss_cold_3v6` | pm_buf = 69.38 deg | at least 55 deg | yes | route extracted, buffer schematic | `signoff sim build/crossings/vref_crossings.toml stab_buf --corner ss_cold_3v6 --samples 0` |
| `vref_buf`, `vref_route` | `stab_buf` | (b) `ff_hot_2v3` | pm_buf = 65.58 deg | at least 55 deg | yes | route extracted, buffer schematic | `signoff sim build/crossings/vref_crossings.toml stab_buf --corner ff_hot_2v3 --samples 0` |
| `vref_buf`, `vref_route` | `stab_buf` | (c) `ss_cold_bcs` | pm_buf = 66.43 deg | at least 55 deg | yes | route extracted, buffer schematic | `signoff sim build/crossings/vref_crossings.toml stab_buf --corner ss_cold_bcs --samples 0` |
| `vref_buf`, `vref_route` | `stab_buf` | (c) `ff_hot_wcs` | pm_buf = 68.29 deg | at least 55 deg | yes | route extracted, buffer schematic | `signoff sim build/crossings/vref_crossings.toml stab_buf --corner ff_hot_wcs --samples 0` |
| `vref_ea`, `vref_dac` | `offset` | (a) `ss_cold_3v6` | offset_corners = 0.278 mV | -14 to 14 mV | yes | pair extracted, amplifier and DAC schematic | `signoff sim build/crossings/vref_crossings.toml offset --corner ss_cold_3v6 --samples 0` |
| `vref_ea`, `vref_dac` | `offset` | (b) `ff_hot_2v3` | offset_corners = 0.212 mV | -14 to 14 mV | yes | pair extracted, amplifier and DAC schematic | `signoff sim build/crossings/vref_crossings.toml offset --corner ff_hot_2v3 --samples 0` |
| `vref_ea`, `vref_dac` | `offset` | (c) `ss_cold_bcs` | offset_corners = 0.208 mV | -14 to 14 mV | yes | pair extracted, amplifier and DAC schematic | `signoff sim build/crossings/vref_crossings.toml offset --corner ss_cold_bcs --samples 0` |
| `vref_ea`, `vref_dac` | `offset` | (c) `ff_hot_wcs` | offset_corners = 0.317 mV | -14 to 14 mV | yes | pair extracted, amplifier and DAC schematic | `signoff sim build/crossings/vref_crossings.toml offset --corner ff_hot_wcs --samples 0` |
| `vref_ea`, `vref_dac`, `vref_cmp`, controller | cal-check, +3.1 mV | (a) `ss_cold_3v6` | no code: the forced case stopped at 65.5 us, before `done` (base code 31) | within one code | not run to the end | schematic | `python3 benches/crossings.py --part cal --corner ss_cold_3v6` |
| `vref_ea`, `vref_dac`, `vref_cmp`, controller | cal-check, -1.6 mV | (a) `ss_cold_3v6` | code 28, ideal 28 (base 31, step 0.543 mV) | within one code | yes | schematic | `python3 benches/crossings.py --part cal --corner ss_cold_3v6 --offset -1.6` |
| `vref_ea`, `vref_dac`, `vref_cmp`, controller | cal-check, +3.1 mV | (b) `ff_hot_2v3` | no verdict: the base case stopped at 128.6 us, before `done` (forced case code 37) | within one code | not run to the end | schematic | `python3 benches/crossings.py --part cal --corner ff_hot_2v3` |
| `vref_ea`, `vref_dac`, `vref_cmp`, controller | cal-check, +3.1 mV | (c) `ss_cold_bcs` | code 37, ideal 37 (base 31, step 0.537 mV) | within one code | yes | schematic | `python3 benches/crossings.py --part cal --corner ss_cold_bcs` |
| `vref_ea`, `vref_dac`, `vref_cmp`, controller | cal-check, +3.1 mV | (c) `ff_hot_wcs` | code 37, ideal 37 (base 31, step 0.540 mV), both runs stopped at 138.5 us, after `done` | within one code | yes | schematic | `python3 benches/crossings.py --part cal --corner ff_hot_wcs` |

Every block bench meets its row at every crossed corner. Some figures do not
move with the crossing because the bench does not reach what is crossed.
`vref_qarray` and `vref_rarray` have no supply, so crossing (a) gives exactly
the figures of `ss_cold`. The `pair_offset` bench feeds the pair from its
own tail current and holds both drains, so neither the supply nor the
passives move it. The route capacitance is one extracted netlist at every
corner. The `offset` figures first came from the version of the bench that drove
the amplifier's cal, reset and code inputs straight from voltage sources at
VDDA. A later run of `python3 benches/crossings.py --part benches`, with the
bench driving them through kit buffers and the up-shifters into the
comparator's load and with the start-up changes of design notes 29 and 30,
gave the same four figures and met all 24 rows. The cal-check cases were not
run again.

## 4. Trim span of the offset bench

The `offset` bench also prints the DAC's trim at codes 0 and 63, which the
table below gives beside the locked corners. The locked corners were run
with `signoff sim signoff/vref.toml offset --corner tt,ss_cold,ff_hot --samples 0`
on the same tree, with the amplifier and DAC as schematic and the pair
extracted.

| corner | trim at code 0 | trim at code 63 |
|---|---|---|
| `tt` | -15.72 mV | 15.72 mV |
| `ss_cold` | -17.13 mV | 17.13 mV |
| `ff_hot` | -14.46 mV | 14.46 mV |
| `ss_cold_3v6` | -17.11 mV | 17.11 mV |
| `ff_hot_2v3` | -14.48 mV | 14.48 mV |
| `ss_cold_bcs` | -14.02 mV | 14.02 mV |
| `ff_hot_wcs` | -17.67 mV | 17.67 mV |

The narrowest span is at `ss_cold_bcs`, only 0.02 mV wider than the ±14 mV
bound of `offset_corners`, which is meant to keep the offset inside the span. The bench biases the DAC from a fixed 4 uA unit, so its
span follows the trim resistor Rs alone, and the best-case rppd narrows it.
In the whole circuit the core sets the unit current through R0 and R1, which
move with Rs. The cal-check run at `ss_cold_bcs` settles to a step of
0.537 mV against 0.541 mV at tt, so the span of the circuit stays near its
typical value there.

## 5. Calibration runs that did not finish

Two cal-check cases stopped with "timestep too small" in the npn13G2 of
unit 0 (`xtop.xana.xcore.xnpn.xq0`), the error of design note 7. They are
listed here and not mended. The table below gives every cal-check run at the
two corners where they stopped.

| corner | case | end of the transient | `done` | final or read code |
|---|---|---|---|---|
| `ss_cold_3v6` | base | 175 us | high | 31 |
| `ss_cold_3v6` | +3.1 mV | 65.5 us | low | 48 read at the stop |
| `ss_cold_3v6` | -1.6 mV | 175 us | high | 28 |
| `ff_hot_2v3` | base | 128.6 us | low | 30 read at the stop |
| `ff_hot_2v3` | +3.1 mV | 175 us | high | 37 |

At `ss_cold_3v6` one more case was run with -1.6 mV forced, and it ended on
its ideal code (section 3), so the calibration works at that crossing where
the transient completes. At `ff_hot_2v3` the forced case ends on code 37,
the code that `make cal-check` records for the same case at `ff_hot`, but
with no base of its own it has no verdict.

## 6. Blocks and benches not run

The blocks and benches in the table below have no figure at the crossed
corners.

| block or bench | reason |
|---|---|
| `vref_startup` | It has no short bench of its own. Its start-up is shown only by the whole-circuit `startup` bench. |
| `vref_lsup` (up-shifters) | It has no short bench of its own and runs only inside the cal-check cases. |
| `stab_core`, `psrr` | The core's benches rest on the held operating point, which is not yet a dependable instrument (design note 22). |
| `system`, `startup`, `drift`, `line`, `noise` | The whole-circuit runs and the held points stop with the npn13G2 timestep error (design notes 7 and 22). |

## 7. Running the crossings

`make crossings` runs every case above with two processes, except the
-1.6 mV cal-check case, whose command is given in section 3. The whole run
took 12.3 minutes of wall time and 20 CPU-minutes, nearly all of it in the
eight cal-check transients. The configurations in build/crossings/ are
generated on every run and are not committed.
