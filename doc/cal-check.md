# numbat-vref calibration check

The table below comes from `make cal-check` (benches/cal_check.py): the whole
circuit as schematic, with its controller, and a forced offset source with
10 kohm in series at the inverting gates of the amplifier's input pair. The
ideal code is the code found with no forced offset plus the forced offset over
the DAC step of 0.499 mV; a code within one of it passes.

| corner | forced offset (mV) | ideal code | final code | result |
|---|---|---|---|---|
| tt | +0.0 | 31 | 31 | pass |
| tt | +1.3 | - | - | no code (run failed or done low) |
| tt | +3.1 | - | - | no code (run failed or done low) |
| tt | -1.6 | 28 | 28 | pass |
| tt | -2.6 | 26 | 26 | pass |

Corners run: tt. Corners not listed were not run.
