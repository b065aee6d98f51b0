# numbat-vref bench CPU times

The CPU times below were sampled every 5 s from the ngspice processes of the
second whole `signoff run signoff/vref.toml` of the schematic, with eight runs
sharing the 8-core machine, so they are lower bounds to 5 s and include the
slowdown of a loaded machine. The plan's CI budget is given beside each bench.

| bench | run at tt | CPU time | plan budget | note |
|---|---|---|---|---|
| `system` | tt, 320 us | 525 s (8.8 min) | 5 min | over budget |
| `startup` | tt at -40 C, 1.05 ms | 671 s to the stop at 670 us | 5 min | run stopped (design note 7); ff_hot and ss_cold runs had passed 800 s when sampled |
| `drift` | tt, calibration and 8 points | 379 s to the stop at point 8 | 4 min | run stopped (design note 7) |
| `line` | tt, calibration and 5 points | 355 s | 1 min | over budget |
| `psrr` | tt | 68 s | 1 min | about 50 s of it is the first, failing operating-point attempt |
| `noise` | tt | 67 s | 1 min | no value (operating point) |
| `stab_core` | tt | 24 s in the sign-off run, 38 s by hand | 1 min | |
| `offset` | tt, per seed | 0 to 5 s | 1 min | |
| `stab_buf` | tt | about 2.4 s | 1 min | from a block run of the bench |
| `route_y` | tt | about 1.7 s | 1 min | from a block run of the deck |

The whole run used about 255 CPU-minutes before the `startup` runs finished,
against the plan's 180 for the whole of CI. A whole `.ci/run` on a fresh clone
then took 40.6 minutes of wall time and 241 CPU-minutes on 8 cores. The `system` run is dominated by
about 25,000 time points at 13 to 20 ms each; the time points come from the
clock and DEM edges every 0.5 us, and each costs the PSP evaluation of about
420 MOS devices (design note 6).
