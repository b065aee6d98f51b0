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

## 2. Held benches

The held benches (drift, line, model, psrr, noise, stab_core) now run the
held circuit on DC states and short transients (design notes 33 to 35).
A drift run costs about 4.5 CPU-minutes for its calibration transient of
the whole circuit and about one more for the held circuit: a 320 us slow
rotation, nine operating points with their DC temperature sweeps, and a
57 us live rotation. A search on DC states in place of the calibration
transient cost 2.4 CPU-minutes a run but found other codes than the
controller (design note 36), so it was dropped. `xtrtol=7` halved the
time of a `system` run at tt (3.9 instead of 8 CPU-minutes) but stopped
the tt -40 C power-up at 7.64 us and both tt `startup` runs (at 598 and
669 us), and a clock made of a smooth B source made the Icarus shim report
time reversals; neither was kept.

## 3. Whole CI run

`.ci/run` on a fresh clone of commit e6ae8f9, with an empty HOME, took
2,962 s of wall time (49.4 minutes) and 19,928 s of CPU time (332.1
CPU-minutes, user and system) on the 8-core machine, measured with
`/usr/bin/time` around the script. The `minutes` limits of
`signoff/vref.toml` bound each bench (system 30, startup 45, drift and line
60, model 30, psrr, noise, stab_core and flow 15).

The table below gives the time of each run of that check, read from the
timestamps of its command file and its log. About eight runs shared the
eight cores at any time, so each is close to its CPU time.

| bench | runs | time per run | sum | plan | note |
|---|---|---|---|---|---|
| `startup` | 6 | 17.3 to 23.6 min | 127.8 min | 5 min | all six complete |
| `drift` | 15 | 4.1 to 6.4 min | 83.3 min | 4 min | ss_cold and sample 4 stop in the held points |
| `system` | 9 | 7.4 to 8.6 min | 64.1 min | 5 min | ff_hot at -40 C stops at 2.787 us; ss_cold and ff_hot each run twice at their own temperature |
| `line` | 3 | 5.8 to 9.2 min | 21.1 min | 1 min | all three complete |
| `model` | 3 | 4.4 to 6.7 min | 17.2 min | | ss_cold stops in the held points |
| `stab_core` | 3 | up to 15 min | | 1 min | ff_hot runs out of its 15 minutes in the op of the opened loop |
| `psrr`, `noise` | 6 | 0.3 to 5.3 min | 12.1 min | 1 min | |
| `flow` | 1 | 2.0 min | 2.0 min | | two cores |
| `offset`, `core_open` | 30 | about 5 s | 2.1 min | 1 min | |
| `stab_buf`, `logic` | 4 | a few seconds | | 1 min | |

The start-up runs alone take about 128 CPU-minutes and the system runs
about 64, so the plan's 240 CPU-minutes and 45 minutes of wall time are not
met. The time points of both sit on the clock and DEM edges, at about 80 a
microsecond, and the 1 ms ramp of `startup` is the locked row's.
