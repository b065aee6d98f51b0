# numbat-vref design review cases

The cases below come from `make review` (benches/review_cases.py): whole-circuit
runs of the schematic at tt with the controller, outside CI. Cases not listed
were not run in this record.

| case | run | result |
|---|---|---|
| r1 | drift at tt, mismatch seed 8, code 30, period mean of the nine states | worst error 1.387 %, box drift 19.5 ppm/C, -40 C 606.36 mV, 27 C 607.70 mV, 125 C 608.32 mV |
| r1 | drift at tt, mismatch seed 8, code 30, stopped in state 0 | worst error 0.853 %, box drift 38.9 ppm/C, -40 C 598.71 mV, 27 C 597.73 mV, 125 C 594.88 mV |
| r2 | see build/review | run failed: review_cases.py: ngspice failed on calibrate.sp, see build/review/r2_-40/calibrate.log |
| r6 | system at tt, run capacitor 240 pF (ten times) | 595.54 mV, settled at 235.0 us, done at 153.5 us, code 31 |
| r13 | startup at tt, 1 ms ramp, +12 mV planted | run failed, see build/review/r13_startup.log |
