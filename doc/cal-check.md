# numbat-vref calibration check

The table below comes from `make cal-check` (benches/cal_check.py): the whole
circuit as schematic, with its controller, and a forced offset source with
10 kohm in series at the inverting gates of the amplifier's input pair. The
ideal code is the code found with no forced offset plus the forced offset over
the DAC step. The step is the offset bench's 0.499 mV (tt, 4 uA unit)
scaled by Rs times the unit current that the run itself settles to at its
corner, since the trim is Rs times the DAC current.

The residue is va - vb in run, averaged over the last 18 us of a 200 us
transient (two rotation periods). The search keeps the highest code left on
the cmp = 0 side, and the DAC's half leg moves the run trim half a step
beyond it, so the residue must lie within half a step of zero. A case passes
when its code is within one of the ideal code and its residue is within half
a step.

| corner | forced offset (mV) | ideal code | final code | step (mV) | residue (mV) | result |
|---|---|---|---|---|---|---|
| tt | +0.0 | 31 | 31 | 0.541 | -0.053 | pass |
| tt | +1.3 | 33 | 34 | 0.541 | +0.234 | pass |
| tt | +3.1 | 37 | 37 | 0.541 | +0.047 | pass |
| tt | -1.6 | 28 | 28 | 0.541 | -0.078 | pass |
| tt | -2.6 | 26 | 26 | 0.541 | -0.167 | pass |
| tt | +14.0 | 57 | 57 | 0.541 | -0.033 | pass |
| tt | -14.0 | 5 | 5 | 0.541 | -0.104 | pass |
| ss_cold | +0.0 | 31 | 31 | 0.543 | -0.069 | pass |
| ss_cold | +1.3 | 33 | 34 | 0.543 | +0.230 | pass |
| ss_cold | +3.1 | 37 | 37 | 0.543 | +0.037 | pass |
| ss_cold | -1.6 | 28 | 28 | 0.543 | -0.102 | pass |
| ss_cold | -2.6 | 26 | 26 | 0.543 | -0.196 | pass |
| ss_cold | +14.0 | 57 | 57 | 0.543 | -0.006 | pass |
| ss_cold | -14.0 | - | - | 0.543 | - | no code (run failed or done low) |
| ff_hot | +0.0 | 31 | 31 | 0.537 | +0.016 | pass |
| ff_hot | +1.3 | 33 | 34 | 0.537 | +0.311 | FAIL |
| ff_hot | +3.1 | 37 | 37 | 0.537 | +0.104 | pass |
| ff_hot | -1.6 | 28 | 28 | 0.537 | +0.012 | pass |
| ff_hot | -2.6 | 26 | 26 | 0.537 | -0.071 | pass |
| ff_hot | +14.0 | 57 | 57 | 0.537 | -0.042 | pass |
| ff_hot | -14.0 | 5 | 5 | 0.537 | +0.092 | pass |

Corners run: tt, ss_cold, ff_hot. Corners not listed were not run.
