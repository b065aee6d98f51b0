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

`.ci/run` on a clean clone of commit 9f8fa1b, with an empty HOME, in a
folder whose path holds capital letters, exited 0 with SIGNOFF PASS on
every configuration. It took 25,599 s of CPU time (426.7 CPU-minutes, user
and system) and 62.7 minutes of wall time on the 8-core machine, measured
with `/usr/bin/time` around the script, with no other simulation running
for most of it. Its `startup` run at ss_cold and -40 C stopped at 937.6 us
as below and was repeated with 100 ns steps (601.342 mV), which is the
largest single run, about 40 minutes of wall time. The table below comes
from the earlier run of commit 101a633.

`.ci/run` on a clean clone of commit 101a633, with an empty HOME, took
22,934 s of CPU time (382.2 CPU-minutes, user and system) and 80.0 minutes
of wall time on the 8-core machine, measured with `/usr/bin/time` around
the script. Other simulations shared the machine for most of that run (up
to 14 ngspice processes on the eight cores), so the wall time is inflated
and the CPU time is the figure to compare. In that commit `startup` was a
plain deck.

The CPU time of the held benches' parts comes from the figures that each
run prints (calibration transient, held points, live rotations); the others
are estimated from the CPU time per run measured alone in scratch runs of
the same tree.

| bench | runs | CPU per run | sum | plan | note |
|---|---|---|---|---|---|
| `startup` | 6 | about 24 min with 200 ns steps | about 140 min | 5 min | ss_cold at -40 C stops at 937.6 us and is now repeated with 100 ns steps (17 min) |
| `drift` | 15 | 5.5 to 11.8 min | about 100 min | 4 min | calibration 130 to 163 s, held points 67 to 434 s, two live rotations 109 to 239 s |
| `system` | 9 | about 8 min | about 70 min | 5 min | every run completes |
| `line` | 3 | 4.0 to 18.3 min | about 26 min | 1 min | at ff_hot every supply point of every state is settled by a transient |
| `model` | 3 | 4 to 9 min | about 18 min | | |
| `stab_core`, `psrr`, `noise` | 9 | 0.3 to 6 min | about 20 min | 1 min | |
| `flow` | 1 | 4.6 min | 4.6 min | | two cores |
| `offset`, `core_open`, `stab_buf`, `logic` | 34 | seconds | about 3 min | 1 min | |

The start-up runs alone take about 140 CPU-minutes, so the plan's 240
CPU-minutes and 45 minutes of wall time are not met. Every time point of a
whole-circuit run costs the PSP evaluation of about 420 MOS devices and
the kit cells, and with the XSPICE parts ngspice lowers trtol to 1, so the
clock and DEM edges take about 60 time points a microsecond after
calibration (89,877 points for a 1.05 ms start-up run at tt, 23.5
CPU-minutes, scratch run).

## 4. Solver setting tried for the budget

`xtrtol=7` gives back ngspice's own trtol. With it a 1.05 ms start-up run
at tt took 47,314 time points and 10.4 CPU-minutes against 89,877 and
23.5, and a `system` run about 3.3 CPU-minutes against 8. After the
repairs of design note 45 all nine `system` runs completed with it, but
three of the six `startup` runs stopped in run at DEM handovers (491.6,
652.5 and 873.6 us), so it was not kept (design note 45).
