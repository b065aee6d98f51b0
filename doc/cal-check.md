# numbat-vref calibration check

The table below comes from `make cal-check` (benches/cal_check.py): the whole
circuit as schematic, with its controller, and a forced offset source with
10 kohm in series at the inverting gates of the amplifier's input pair. The
ideal code is the code found with no forced offset plus the forced offset over
the DAC step; a code within one of it passes. The step is the offset
bench's 0.499 mV (tt, 4 uA unit) scaled by Rs times the unit current
that the run itself settles to at its corner, since the trim is Rs times
the DAC current.

| corner | forced offset (mV) | ideal code | final code | step (mV) | result |
|---|---|---|---|---|---|
| tt | +0.0 | 31 | 31 | 0.541 | pass |
| tt | +1.3 | 33 | 34 | 0.541 | pass |
| tt | +3.1 | 37 | 37 | 0.541 | pass |
| tt | -1.6 | 28 | 28 | 0.541 | pass |
| tt | -2.6 | 26 | 26 | 0.541 | pass |
| tt | +14.0 | 57 | 57 | 0.541 | pass |
| tt | -14.0 | 5 | 5 | 0.541 | pass |
| ss_cold | +0.0 | 31 | 31 | 0.543 | pass |
| ss_cold | +1.3 | 33 | 34 | 0.543 | pass |
| ss_cold | +3.1 | 37 | 37 | 0.543 | pass |
| ss_cold | -1.6 | 28 | 28 | 0.543 | pass |
| ss_cold | -2.6 | 26 | 26 | 0.543 | pass |
| ss_cold | +14.0 | 57 | 57 | 0.543 | pass |
| ss_cold | -14.0 | 5 | 5 | 0.543 | pass |
| ff_hot | +0.0 | 31 | 31 | 0.537 | pass |
| ff_hot | +1.3 | 33 | 34 | 0.537 | pass |
| ff_hot | +3.1 | 37 | 37 | 0.537 | pass |
| ff_hot | -1.6 | 28 | 28 | 0.537 | pass |
| ff_hot | -2.6 | 26 | 26 | 0.537 | pass |
| ff_hot | +14.0 | 57 | 57 | 0.537 | pass |
| ff_hot | -14.0 | 5 | 5 | 0.537 | pass |

Corners run: tt, ss_cold, ff_hot. Corners not listed were not run.
