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
| tt | +0.0 | 31 | 31 | 0.549 | -0.054 | pass |
| tt | +1.3 | 33 | 34 | 0.549 | +0.256 | pass |
| tt | +3.1 | 37 | 37 | 0.549 | +0.090 | pass |
| tt | -1.6 | 28 | 28 | 0.549 | -0.101 | pass |
| tt | -2.6 | 26 | 26 | 0.549 | -0.206 | pass |
| tt | +14.0 | 57 | 57 | 0.549 | +0.138 | pass |
| tt | -14.0 | 5 | 6 | 0.549 | +0.310 | FAIL |
| ss_cold | +0.0 | 31 | 31 | 0.551 | -0.071 | pass |
| ss_cold | +1.3 | 33 | 34 | 0.551 | +0.280 | FAIL |
| ss_cold | +3.1 | 37 | 37 | 0.551 | +0.088 | pass |
| ss_cold | -1.6 | 28 | 28 | 0.551 | -0.120 | pass |
| ss_cold | -2.6 | 26 | 26 | 0.551 | -0.231 | pass |
| ss_cold | +14.0 | 56 | 57 | 0.551 | +0.174 | pass |
| ss_cold | -14.0 | 6 | 6 | 0.551 | +0.299 | FAIL |
| ff_hot | +0.0 | 31 | 31 | 0.544 | +0.019 | pass |
| ff_hot | +1.3 | 33 | 34 | 0.544 | +0.354 | FAIL |
| ff_hot | +3.1 | 37 | 37 | 0.544 | +0.158 | pass |
| ff_hot | -1.6 | 28 | 28 | 0.544 | +0.002 | pass |
| ff_hot | -2.6 | 26 | 26 | 0.544 | -0.097 | pass |
| ff_hot | +14.0 | 57 | 57 | 0.544 | +0.132 | pass |
| ff_hot | -14.0 | 5 | 5 | 0.544 | -0.103 | pass |

Corners run: tt, ss_cold, ff_hot. Corners not listed were not run.
