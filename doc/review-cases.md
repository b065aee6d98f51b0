# numbat-vref design review cases

The cases below come from `make review` (benches/review_cases.py): whole-circuit
runs of the schematic at tt with the controller, outside CI. Cases not listed
were not run in this record.

| case | run | result |
|---|---|---|
| r1 | drift at tt, mismatch seed 8, code 36, period mean of the nine states | worst error 0.254 %, box drift 29.9 ppm/C, -40 C 598.56 mV, 27 C 600.63 mV, 125 C 601.52 mV |
| r1 | drift at tt, mismatch seed 8, code 36, stopped in state 0 | worst error 1.854 %, box drift 26.6 ppm/C, -40 C 591.34 mV, 27 C 591.24 mV, 125 C 588.88 mV |
| r2 | tt, output at 125 C, code found at -40 C (31) | 601.11 mV, period mean of the static states (from 601.11 to 601.11) |
| r2 | tt, output at 125 C, code found at 125 C (31) | 601.11 mV, period mean of the static states (from 601.11 to 601.11) |
| r6 | system at tt, run capacitor 240 pF (ten times) | run failed, see build/review/r6_system.log |
| r13 | startup at tt, 1 ms ramp, +12 mV planted | 600.16 mV, done at 654.5 us |
