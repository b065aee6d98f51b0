# numbat-vref design review cases

The cases below come from `make review` (benches/review_cases.py): whole-circuit
runs of the schematic at tt with the controller, outside CI. Cases not listed
were not run in this record.

| case | run | result |
|---|---|---|
| r6 | system at tt, run capacitor 240 pF (ten times) | 595.54 mV, settled at 235.0 us, done at 153.5 us, code 31 |
| r13 | startup at tt, 1 ms ramp, +12 mV planted | run failed, see build/review/r13_startup.log |
