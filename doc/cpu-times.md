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

The runs of the next table were made on the tree with `rshunt=1e12`, after
changes to the circuit and the bridges, with the same command. The first set
used `--at temp=` for seven runs at a time; the later ones ran each corner at
its own temperature, -40 and 125 C (nine runs, as in CI) beside a `drift`
run, so ten or more processes shared the eight cores and the CPU times are
inflated.

| tree | runs | completed | CPU per run |
|---|---|---|---|
| 0.1 ns bridge edges | 7 (3 corners, -40 and 125 C) | 5 of 7; tt and ff_hot at -40 C stop in power-up (2.13 and 4.41 us) | not measured |
| as above, comparator latch power-up state, 6-device kick chain, two qs units, kick follower | 9 | 9 of 9 reach 320 us; `done` never rose at tt and ff_hot at -40 C (kick left on) | 7.5 to 8.3 min |
| as above with four qs units (committed) | 9 | 8 of 9; ff_hot at -40 C stops in power-up at 2.787 us | 6.8 to 10.0 min |

A completed `system` run therefore costs about twice the plan's five
CPU-minutes. The time points sit on the clock and DEM edges every 0.5 us, and
each costs the PSP evaluation of about 420 MOS devices.

## 2. Other benches

| bench | run | CPU time | plan | note |
|---|---|---|---|---|
| `make cal-check` case | 175 us | about 2.9 min | outside CI | 21 cases at three corners took 60.6 CPU-minutes, 8.9 minutes of wall time on eight jobs |
| `stab_core` | tt, `rshunt=1e12` | 54 s | 1 min | earlier tree: the held operating point lands in the zero-current state |
| `psrr` | tt, `rshunt=1e12` | 450 s | 1 min | the held op fails to converge after gmin and source stepping (design note 31) |
| `noise` | tt, `rshunt=1e12` | 459 s | 1 min | as `psrr` |
| `drift` | tt, nominal | 5.0 to 5.9 min to the stop | 4 min | calibration transient about 4.5 min; the 27 C point stops |
| `offset` | tt, nominal | 7 s | 1 min | real drive and load |
| `stab_buf` | tt | about 3 s | 1 min | |
| `route_y` | tt | about 2 s | 1 min | |

## 3. Whole CI run

`.ci/run` on a fresh clone of commit 8c2a7b1, with an empty HOME, took 3,142 s of
wall time (52.4 minutes) and 20,257 s of user CPU time (337.6 CPU-minutes) on
the 8-core machine, measured with `/usr/bin/time` around the script. The
`spec` check of `signoff run signoff/vref.toml` took 3,092 s of it. The
`minutes` limits of `signoff/vref.toml` bound each bench (system 30, startup
45, drift and line 30, psrr, noise and stab_core 15).

The table below gives the time of each run of that check, read from the
timestamps of its command file and log. About eight runs shared the eight
cores at any time, so each is close to its CPU time.

| bench | runs | time per run | plan | note |
|---|---|---|---|---|
| `system` | 9 | 8.0 to 9.1 min | 5 min | ff_hot at -40 C stopped at 10 s; ss_cold and ff_hot each run twice at their own temperature |
| `startup` | 6 | 18.0 to 24.3 min | 5 min | all six complete |
| `drift` | 15 | 3.8 to 5.2 min | 4 min | every run stopped in the held points, most at the first |
| `line` | 3 | 5.4 min | 1 min | ss_cold stopped at its first point |
| `psrr`, `noise` | 6 | 0.2 to 7.8 min | 1 min | the failing op takes 7 to 8 min |
| `stab_core` | 3 | up to 10 min | 1 min | the failing op |
| `offset` | 15 | about 5 s | 1 min | |

The startup runs alone take about 130 CPU-minutes and the system runs about
72, so the plan's 240 CPU-minutes and 45 minutes of wall time are not met
even before the held benches complete. The time points of both sit on the
clock and DEM edges, at about 80 a microsecond.
