# numbat-vref bench CPU times

## 1. Whole-circuit runs

The figures below are user CPU times of `signoff sim signoff/vref.toml system`
runs of earlier trees, each measured with `/usr/bin/time` around the command,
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

`.ci/run` on a clean clone of commit bee1255, with an empty HOME, in a
folder whose path holds capital letters, exited 0 with SIGNOFF PASS on
every configuration. It took 23,236 s of CPU time (387.3 CPU-minutes, user
and system) and 57.0 minutes of wall time on the 8-core machine, measured
with `/usr/bin/time` around the script, with no other simulation running
after its first 15 minutes. Every whole-circuit run completed on its first
attempt; against the run of 9f8fa1b (426.7 CPU-minutes, 62.7 minutes) the
start-up run at ss_cold and -40 C no longer stops and is not repeated
(design note 54).

The table gives each bench's runs. The wall time of a run is the time
between its command file and its log in the run folder, with up to eight
runs sharing the eight cores, so it stands near the run's CPU time. The
held benches print the CPU time of their parts; the per-run CPU times of
`startup` and `system` come from scratch runs of the same tree with
`/usr/bin/time` around `signoff sim`.

| bench | runs | wall per run | sum of wall | CPU per run (measured) | note |
|---|---|---|---|---|---|
| `startup` | 6 | 17.3 to 24.1 min | 127.5 min | 20.8 to 27.6 min | 1.05 ms of the whole circuit each |
| `drift` | 15 | 6.8 to 12.8 min | 123.5 min | | calibration 2,198 s, held points 1,800 s, rotations 2,634 s over the 15 runs |
| `system` | 9 | 7.5 to 9.6 min | 77.3 min | 8.6 to 9.3 min | 320 us of the whole circuit each |
| `line` | 3 | 4.1 to 19.5 min | 28.0 min | | calibration 477 s, held points 1,188 s; at ff_hot every supply point of every state is settled by a transient |
| `model` | 3 | 4.4 to 9.9 min | 22.7 min | | calibration and held sweep 1,279 s, block decks 65 s |
| `stab_core`, `psrr`, `noise` | 9 | 0.2 to 6.8 min | 16.4 min | | |
| `flow` | 1 | 3.2 min | 3.2 min | | two cores |
| `offset`, `core_open`, `stab_buf`, `logic` | 34 | seconds | 1.8 min | | |

The whole-circuit transients (start-up, system and the 21 calibration
transients of the held benches) take about 270 of the 387 CPU-minutes.
Every time point of them costs the PSP evaluation of about 420 MOS devices
and the kit cells, and with the XSPICE parts ngspice lowers trtol to 1, so
the clock and DEM edges take about 60 time points a microsecond after
calibration (89,877 points for a 1.05 ms start-up run at tt, 23.5
CPU-minutes, scratch run of an earlier tree).

## 4. Solver setting tried for the budget

`xtrtol=7` gives back ngspice's own trtol. With it a 1.05 ms start-up run
at tt took 47,314 time points and 10.4 CPU-minutes against 89,877 and
23.5, and a `system` run about 3.3 CPU-minutes against 8. After the
repairs of design note 45 all nine `system` runs completed with it, but
three of the six `startup` runs stopped (491.6, 652.5 and 873.6 us), so it
was not kept (design note 45). Design note 54 records a second attempt
with make-before-break switch drivers and a faster comparator: the drivers
held the handover order but every start-up run still stopped, in
comparator decisions of the calibration at VDDA below 2.3 V.
