# numbat-vref bench CPU times

## 1. Whole-circuit runs

The figures below are user CPU times of `signoff sim signoff/vref.toml system`
runs of this tree, each measured with `/usr/bin/time` around the command,
seven runs at a time beside other jobs on the 8-core machine. The `system`
run is 320 us of the whole circuit with its controller and the extracted
`vref_qarray`, `vref_rarray`, `vref_pair` and `vref_route`.

| solver setting | runs | completed | CPU per run | plan |
|---|---|---|---|---|
| Gear and KLU in the deck, nothing else | 7 (3 corners, -40 and 125 C) | 6 of 7 before the long-device and keeper repairs, 5 of 7 after | 8.5 to 9.7 min | 5 min |
| `reltol=1e-4` | 7 | 7 of 7 before the repairs, not all after | 12.2 to 14.7 min | 5 min |
| `rshunt=1e12` (kept) | 7 | 4 of 7, stops at 125 C | 3.0 to 3.4 min to the stops | 5 min |
| `xtrtol=7 rshunt=1e12` | 7 | 0 of 7 | stops between 15 and 140 us | 5 min |

A completed `system` run therefore costs about twice the plan's five
CPU-minutes. The time points sit on the clock and DEM edges every 0.5 us, and
each costs the PSP evaluation of about 420 MOS devices.

## 2. Other benches

| bench | run | CPU time | plan | note |
|---|---|---|---|---|
| `make cal-check` case | tt, 175 us | about 3.3 min | outside CI | seven cases a corner |
| `stab_core` | tt, `rshunt=1e12` | 54 s | 1 min | the held operating point lands in the zero-current state |
| `psrr` | tt, `rshunt=1e12` | 9 s | 1 min | the settling transient stops at the core's start |
| `stab_buf` | tt | about 3 s | 1 min | |
| `route_y` | tt | about 2 s | 1 min | |

## 3. Whole CI run

`.ci/run` on a fresh clone of this tree, with an empty HOME, took 2,344 s of
wall time (39.1 minutes) and 14,745 s of user CPU time (245.7 CPU-minutes) on
the 8-core machine, measured with `/usr/bin/time` around the script. The
`spec` check of `signoff run signoff/vref.toml` took 2,295 s of it. A second
run of the same tree with only documents changed took 2,602 s of wall time
and 15,674 s of user CPU time (261.2 CPU-minutes), while one `make review`
case ran beside it. The
`minutes` limits of `signoff/vref.toml` bound each bench (system 30, startup
45, drift and line 30, psrr, noise and stab_core 15).

Most of these runs stop early (design note 7): 9 of the 14 `system` and
`startup` runs and every held-code bench. The plan's budget of 240
CPU-minutes is already just over in this run, and it is not met once every
run completes: seven `system` runs alone take about 65 CPU-minutes, and the
six `startup` runs of 1.05 ms simulate more than three times the time of a
`system` run each.
