# numbat-vref design notes

Each entry records a design failure met in simulation, its cause and the fix
that was kept. Figures come from schematic runs at the corner named.

## 1. Start-up kick held the core at four times its current

The first kick used one hv PMOS (0.45 um by 100 um, gate on vssa) to lift the
kick node. With 3.3 V across it, it delivered about 0.45 uA, more than the
sense copy could sink, so the kick stayed on and pulled `pg` 0.6 V low. The
calibration bias then fought the kick and the pair settled into an 8 us
relaxation oscillation (scratch transient of core and start-up, tt).

Fix: the pull-up is three such devices in series (about 0.15 uA) and the sink
that holds the kick off is four times the sense current.

## 2. Calibration bias could not reach the `pg` level

The first calibration-bias amplifier was a five-transistor OTA with a PMOS pair
on `va` and `vb`. Its output cannot rise above the pair's source node, about
`va` + 1.3 V = 2.04 V at tt, while `pg` must sit at VDDA - 1.2 V = 2.08 V. The
loop settled with `vb` 51 mV above `va` and `vbg` at 849 mV (scratch
transient, tt).

Fix: a symmetric OTA whose output mirror sits on VDDA, so the output reaches
within a saturation voltage of VDDA.

## 3. The core held a low-current state with both npn sides off

Below about a quarter of its current the core has a third solution in which
both npn sides are off, `va` = `vb` = I R1 and the loop has almost no gain;
a few tenths of a millivolt of amplifier offset hold it there. With the kick
released by a copy of the mirror current, a held-code power-up stopped at
`va` = 0.215 V and `vbg` = 0.12 V (scratch transient, tt, run mode from
reset).

Fix: the kick is released by two npn units whose base sits on `vq2`, the
eight Q2 units' node, so it stays on until Q2 itself conducts. `ready` is
held low while the kick is on.

## 4. Kick strength at 125 C

With the kick device at 1 um by 60 um the kick took tens of microseconds to
move `pg`, which carries C_pg and the amplifier's run capacitor (about 32 pF)
in calibration, and the held-code transient at 125 C ended at 229 mV. At
1 um by 4 um the current surge stopped the transient with a timestep error in
the npn13G2 model. 1 um by 10 um starts the core at -40, 27 and 125 C
(scratch transients, tt models).

## 5. DC operating point of the whole analog top

A zero-biased npn13G2 instance (the dummy ring, all terminals on `vssa`)
stops ngspice's DC operating point with singular internal nodes and a NaN in
the thermal node. With the dummies the operating point failed even from a
complete `.nodeset`; without them it converged in under a second.

Fix: the dummy ring is a layout feature and is left out of the netlist;
LVS drops shorted dummies.

Even without the dummies, the DC search from the kit's default start lands on
false states of the self-biased loops, and a DC sweep of temperature loses
the operating point after a few steps. The AC, noise and stability benches
therefore settle the held circuit in a 100 us transient (calibration bias
first, release at 40 us) and pass every node's final voltage to the
operating point as a `.nodeset`. `drift` and `line` take every temperature
or supply point from its own transient with the Q1 role rotating live.

## 6. Simulation time of the whole circuit

The whole circuit with its controller first took 473 s of CPU for the
320 us `system` run at tt (25,900 time points at about 19 ms each). The
up-shifters' output inverters were removed (the cross-coupled stage drives
the switch gates directly within about 10 ns), which brought the same run to
328 s, and KLU replaced the default sparse solver in the whole-circuit decks,
which cut a further 23 % on a 40 us window (scratch runs, tt). A looser `reltol` of 2e-3 halved the time points but stopped
the run with a timestep error in the npn13G2 model at 82 us, so the kit's
default tolerances are kept.

## 7. Whole-circuit transients stop at DEM handovers and in power-up (open)

The runs named in this note and in notes 29 to 32 are `signoff sim
signoff/vref.toml` runs (or their decks run by hand) with the extracted
`vref_qarray`, `vref_rarray`, `vref_pair` and `vref_route` and the other
blocks as schematic, unless a note says otherwise; "scratch" marks runs
outside CI, and "the CI run" the `.ci/run` of commit 8c2a7b1.

The `system` runs stopped with "timestep too small" a few ns after a clock
edge, while only the controller's bridge outputs and the kit buffers behind
them moved. The device named in the message is only the last one whose own
current test failed, and it changes with the netlist: the tt 125 C run
stopped at 139.506 us in every variant of the npn array tried (self-heating
off on the extracted units, dummies removed, quasi-saturation off), and with
a Gummel-Poon stand-in for the npn it ran through. Cutting the deck apart
showed the handover stops to need the XSPICE output bridges to drive the
analog part. The same run with the controller's outputs replayed as PWL
sources and no XSPICE part ran through, so did a copy in which the bridges
stayed in the deck but drove dummy loads while the replay drove the
circuit, and a copy with the comparator and ready inputs of the controller
replayed still stopped at 139.506 us. The bridges now switch in 0.1 ns and
the kit buffers shape the real edge (vref_top). With 3 ns ramps the buffers
switched inside the ramp, and the bridge's output is integrated by the code
model rather than set by breakpoints. The five runs of that set which did
not stop in power-up then completed.

Two more stops were in the power-up at -40 C, with VDDA between 0.7 and
1.0 V. At tt the symmetric set-reset latch of the comparator sat on its
balance point (note 29). At ff_hot the 25-device pull-up chain of the kick
held 24 nodes on subthreshold currents alone (note 30). Three faults found
earlier are recorded in notes 20 to 22.

After these repairs, 8 of the 9 `system` runs (three corners at their own
temperature, -40 and 125 C) complete; ff_hot at -40 C still stops at
2.787 us in the power-up, and `rshunt=1e12` remains the one setting in
`[spice] options`. The held-point transients also still stop now and then
in power-up (note 31). The note stays open until every whole-circuit run
completes.

## 8. Calibration bias is slow at 125 C

At 125 C the calibration bias took about 90 us to bring the core to its
operating point, because its output current (about 1 uA) must slew C_pg and
the amplifier's run capacitor on `pg`. Calibration starts on `ready` and so
runs while the core still moves (scratch transient, tt models at 125 C; done
rose at 134.5 us). The calibration bias now runs from a 4 uA tail (note 16);
`ready` still has no settled-bias condition.

## 9. Error amplifier and trim DAC

The notes below come from block benches of the amplifier and the DAC (scratch
decks at tt, with single runs at ss_cold and ff_hot).

- A single narrow, long PMOS as DAC unit (0.5 um by 96 um) drifted by 5 % over
  temperature against the 8 um by 8 um core unit. The DAC is now an R-2R
  ladder of core units, whose total tracks the core within 0.4 % at every
  corner.
- The second-stage load is mirrored from the tail and so follows `pg`,
  a negative conductance that raised the mid-band gain 1.8 times. The common
  source runs in moderate inversion (gm/I about 16/V), which leaves 1.2 times.
- Calibration kept memory after a bit that railed (+230 mV on the next bit):
  the run capacitor was precharged on the mirror diode, the common-source gate
  was large and slow to return, and the Miller path acted during reset. The
  run capacitor now has its own balance replica, `x` resets to a 1.33 uA
  replica, and the second stage is smaller.
- Offset sigma was 6.5 mV with small output-mirror units; long 64 um2 units
  give about 2 mV.
- The calibration and run nulls differed by 0.33 mV at ff_hot because a long
  mirror diode sat 0.3 V from `x`; a wide 16 um by 4 um mirror removed it.
- The trim step scales with the `pg` current, so the calibration bias must set
  the run current within about 2 % for the trim to hold between `pg_cal` and
  `pg`. The calibration-bias amplifier's own offset (a few mV) moves the
  current by a few per cent; this stays open.

## 10. Comparator

- The NAND SR latch loaded the two decision nodes with state-dependent gate
  capacitance and repeated the previous decision. Equal inverters now buffer
  both nodes into a NOR latch.
- The input pair's channel charge (about 210 fC) with unequal source
  impedances (1 Mohm and 10 kohm) reversed +-1 mV decisions. The inputs are
  now sampled onto 2 pF while `strobe` is low, and the switches open three gate
  delays before the tail turns on.
- A stiff tail left the pair at about 1.3 V overdrive and the offset sigma at
  5 mV or more. A weak tail brings it to about 1.9 mV, at a decision time of
  28 to 71 ns.

## 11. Output buffer

- The first input pair (40 um by 6 um) ran in strong inversion with less gm
  than its load, so the load set the offset (0.51 mV systematic). A 96 um by
  4 um pair with a 24 um by 16 um load gives 0.38 mV systematic and 0.41 mV
  sigma.
- Driven from R2 alone (150 kohm), the input gate followed the tail at MHz and
  the phase margin fell to 25 degrees. 2 pF at the input inside the buffer
  restores 67.5 degrees into the route's pi load.

## 12. Calibration with a positive forced offset does not finish

In `make cal-check` at tt (doc/cal-check.md) the cases with no forced offset,
-1.6 mV and -2.6 mV land on the ideal code, but with +1.3 mV and +3.1 mV at
the inverting gates `done` had not risen 175 us after power-up; the code read
then was 32. Cause and fix are in note 13.

## 13. Each bit's reset kicked the core

In calibration `ea_out` integrates the offset for 15 us and can reach 3.2 V;
the reset switch then shorted it onto `pg_cal`, which is the core's live bias
node while the calibration bias runs. `pg` jumped by about 0.2 V, the core
current collapsed (`va` 0.43 V at 120 us), the kick fired, `ready` fell and
the controller started again, so `done` never rose with a positive offset
(`make cal-check`, +3.1 mV at tt, read as waveforms). `ea_out` now resets to
`eref`, a diode copy of the `pg` level that runs only in calibration, and the
comparator compares against that level.

A first cut compared against `eref` itself. The amplifier's output stage
pulls `eref` by up to 0.1 V during the 1 us reset, and `eref` recovers over
about 3 us after release while `ea_out` starts from the pulled value. The
start error of 0.1 V is worth about 0.6 mV of offset, and +3.1 mV landed two
codes low. The comparator now takes `ea_ref`, a copy of `eref` held on
0.5 pF at the end of each reset, so each integration starts from exactly its
reference; +3.1 mV then landed on the ideal code at tt, ss_cold and ff_hot
(`make cal-check` runs, schematic).

## 14. Core mirror over its matching budget

The core mirror devices were 8u/8u (64 um2). With the kit's 4.5 mV um of
threshold mismatch for hv PMOS, each branch current is off by about 0.22 %
at 1 sigma, about 2.5 mV at the output, which calibration never sees. Each
branch is now 1600 um2, two 40u/20u devices in series (note 20 rules out a
single 40 um device), which brings each ratio near 0.05 %; W/L and so `pg`
are unchanged, and their 15 pF of gate capacitance adds to C_pg.

## 15. Rotation ripple at vbg

R2 (about 140 kohm) with 9.6 pF on `vbg` put the ripple filter pole near
118 kHz, at the 111 kHz fundamental of the nine-state rotation, so about
2 mV peak to peak of ripple reached the output at 1 sigma of npn area
mismatch. C_bg is now 40 pF (5.6 us).

## 16. Calibration bias slower with the larger mirror

The calibration bias OTA had a 1 uA tail and already took about 90 us to
settle `pg` at 125 C (note 8); the larger core mirror adds 15 pF to `pg`. Its
tail is now one core unit (4 uA), with the pair and mirrors scaled by four.
It runs only in calibration.

## 17. Extracted resistor ratio off by 0.23 %

The first drawn rppd array gave R2/R0 = 3.8663 at ff_hot against 3.875. R0's
links crossed up to 28 columns on 0.32 um Metal2 and every string end
climbed a single Via2, so R0 carried 43 ohm of wiring a unit against 34 ohm
for R2. R0's links and the string ends now run on 1.6 um tracks with 2 x 2
via arrays and 2 um spines; the extracted R2/R0 is 3.8742 to 3.8743 over the
corners (`signoff run signoff/vref_rarray.toml`).

## 18. Input pair layout and the n-wells

The pair's halves have their own source and bulk nets, so every device sits
in its own n-well island. The first layout failed DRC twice: wells 1.8 um
apart broke NBL.c, because the kit's deck grows nBuLay under wells wider
than about 3 um and asks 3.2 um between those on different nets, so the
islands are now 3.3 um apart; and a tie below the 20 um channel left its far
end 20.9 um away (LU.a), so the tie now runs along the source side.

## 19. Operating point with the extracted route

The extraction ties the body net of Riso to ground through 1e15 ohm, and a
`.nodeset` on that net left the held operating point of `stab_core` NaN at
tt. The held benches now skip nets that are held only by such a resistor;
`pm_core` is then 83.0 degrees at tt with the extracted route.

## 20. Long hv devices leave the rails in the kit's model

A settling transient of the held circuit crawled at steps of a few ns. Its
waveforms showed `pu4`, a node of the kick's pull-up chain (five hv PMOS of
0.45 um by 100 um in series, gates on vssa), at -8.4 V at 8 us while VDDA
ramped, and `kick` at -0.49 V. The chain alone reproduces it in a small deck
at -40 C and at 27 C, with KLU or the sparse solver and with Gear or the
trapezoidal rule. The node between two devices stays inside the rails at
20 um and 25 um of length, reaches -0.9 V at 32 um, -3 V at 40 um and
-5 V at 50 um; a 10 um wide device of 40 um does the same, and three hv
NMOS of 100 um in series drive their middle node to +8.7 V with 0.7 V
applied. Every hv device is now 20 um or shorter: the pull-up chain is 25
devices of 0.45 um by 20 um (about 100 nA at -40 C into a grounded kick), the
core mirror branches are two 40u/20u devices in series, and the current
sense and ready copies are two 1u/16u devices in series.

## 21. The unit keepers rang at every time step

With the chain mended the settling transient still took 3,584 time points in
its first 15 us. The internal model nodes of the nine always-on keeper NMOS
(collector to base of each unit) alternated in sign at every accepted step.
Without the keepers the same 15 us take 338 points. The keepers, added in an
earlier cut against the stops of note 7, are removed; a unit's collector and
base float on their junction capacitance for the few ns of a handover.

## 22. Ringing of the Q2 group after the core starts

Once the core runs, the settling transient still slows to about 500 points a
microsecond: `vq2` and the collectors and bases of the eight Q2 units change
sign at every step, about 50 uV each, together. The units run diode-connected
with the base-collector junction forward-biased by the collector switch's
drop (about 0.1 mV), at the edge of the npn13G2 model's quasi-saturation
terms. This is a reading of the waveforms, not a proven cause. A 1 pS shunt
on every node (`rshunt=1e12`) ends the slowdown (3 s for the whole settling
transient against more than 300 s); it is part of the solver setting of
note 7.

## 23. Supply rejection set by the comparator's sampling capacitors

In run `strobe` is low, so the comparator tracks `ea_out`, which is `pg`, onto
its two 2 pF sampling capacitors. Returned to vssa, they held `pg` 3.4 % away
from VDDA at 100 kHz, and M3 turned that into current at `vbg`: 34.97 dB at tt
on the schematic (scratch run of the `psrr` bench with its node table). Doubling
C_pg gave 35.7 dB and 2 pF from `pcas` to VDDA nothing. The capacitors now
return to vdda, which gave 50.8 dB in the same scratch run.

## 24. Noise of the amplifier's output branches

The `noise` bench now sums each device's own noise sources (the line under a
kit OSDI device's bare name held a wrong value) and prints a table by block
and by device. On the schematic at tt it gave 130.0 uVrms from 10 Hz to
100 kHz: the amplifier's output mirrors (`xmir_o`, `xmir_d`, 65.5 uV each)
and branch devices (`xcp_n`, `xcp_p`, 50.6 uV each, 41 to 49 % 1/f) lead,
because the first stage passes only 1/8 of the pair's current into `x`.

## 25. Held points from a settled start

The drift and line benches powered the circuit up from zero for each of
eight points (130 us each). Each point now starts from the operating point of
the point before, found by `op` from its nodeset with DEM state 0, runs two
rotation periods to settle and reads two more (39 us); the first point
starts from a settling transient. The accuracy figure takes the lowest and
highest instant over the read periods, the box drift the period means, and
the ripple (half the peak-to-peak at the worst point) is printed beside them.

## 26. Calibration check judged against the wrong trim step

The first `make cal-check` of the new reset put +14 mV two codes low at tt
(57 against 59) and -14 mV two codes high. The ideal code assumed the offset
bench's 0.499 mV step, taken with a 4 uA unit, while the core settles its unit
to about 4.3 uA; the step of the real circuit is about 0.54 mV. The check now
scales the step by Rs times the unit current of each run at its corner, and
both cases land on the ideal code at tt and ss_cold (doc/cal-check.md).

## 27. Offset bench with the real drive and load

The offset bench drives cal, irst, strobe and the code from VDDL sources
through kit buffers and the up-shifters, and loads ea_out and ea_ref with the
comparator and their wire loads. A first version found its operating point
at full supply; at ss_cold that search failed in the nominal run and in 2 to
5 of the 12 mismatch samples, and the transient fallback ended in NaN. It had
to settle nine bistable up-shifters together with the comparator's tail,
which only leakage holds while strobe is low. A 1 Tohm resistor on the tail
alone let it converge.

The bench now powers the circuit up from zero: VDDA rises in 0.2 us with
VDDL already up, the bias current follows from 2 to 4 us, the core-emulation
sink from 6 to 16 us, and calibration is released at 20 us. A 2 us ramp
stopped with a timestep error on pg near VDDA = 0.45 V in 2 of 39 runs, while
ramps of 0.05 to 0.5 us passed all 39; the cause was not found. With the sink
ramped together with the supply, vb fell to -0.78 V and the run switch tied
va to vb. The drive and load follow the amplifier in the netlist, because
the kit's mismatch draws go by instance order: placed ahead of it they moved
the 12-sample vos_mv sigma at tt from 2.76 to 1.57 mV with no change in the
circuit. The figures are unchanged at tt, ss_cold and ff_hot (0.2497,
0.25095 and 0.26943 mV), at 54 to 59 CPU-seconds a run against 65 before.

## 28. Calibration check stops at two crossed corners (open)

In `make crossings` the +3.1 mV cal-check case at ss_cold_3v6 and the base
case at ff_hot_2v3 stopped with "timestep too small" in the npn13G2 of unit 0
(65.5 us and 128.6 us), before done. The other cases at those corners
finish, and ss_cold_bcs and ff_hot_wcs land on the ideal code. The cause is
that of note 7.

## 29. Power-up state of the comparator's output latch

The set-reset latch behind the comparator's StrongARM stage sees set and
reset equal while VDDA rises, and in the nominal simulation it is exactly
symmetric. In a scratch `system` run at tt and -40 C its nodes `q` and `qb` rose
together until the transient stopped at 2.13 us (VDDA at 0.70 V). With the
comparator or the strobe up-shifter replaced by sources the run went through.
A 10 fF capacitor on `q` gives the latch a power-up state with `q` low and
`cmp` low, which the controller ignores until its first strobe; the run then
went through.

## 30. Kick pull-up chain and the run-mode zero state

In a scratch `drift` run at tt the held point at 27 C landed in a
zero-current state: with
no core current the amplifier's tail is off, `x` floats, and in run the
output stage holds `pg` at VDDA through the output switches against the
kick's sink, a valid DC state of the held circuit. In the whole circuit the
controller restarts calibration when `ready` falls, but the amplifier should
not overrule the kick. A follower from VDDA to `dp`, gated by the kick, now
lifts `dp` while the kick is high, so the mirror pulls `x` up and `xload_p`
pulls `ea_out` down; once the kick falls its gate sits near vssa. This is
shown only in part: with the follower the held `op` no longer lands in the
zero-current state, but it does not converge either (note 31), and the
transient runs show no zero-current state with or without it.

The pull-up chain of 25 devices (about 100 nA) stopped the `system` power-up
at ff_hot and -40 C (2.79 us and 4.41 us in two copies), where the chain's
third node jumped by 0.3 V in one step. Six devices (160 to 440 nA over the
corners) went through there, but with two qs units the kick stayed on at
-40 C (kick at 1.66 V, output 691 mV in a scratch held point, `done` never
rose in scratch `system` runs at tt and ff_hot). Four qs units release it
(601.0 mV at -40 C in a scratch held point; all six `startup` and eight of
nine `system` runs of the CI run calibrate). Their base current moves the
output by about +0.6 mV, an estimate scaled from two units, not simulated.

## 31. Held points from op or power-up

Each held point of `drift` and `line` started from the operating point
found by `op` from the point before, and the first point, or any point
whose `op` failed, powered the held circuit up from zero. Both starts
stopped now and then, and in the CI run of that tree the `op` failed after
gmin and source stepping wherever it was tried (psrr, noise and stab_core
at tt and ff_hot, every line and drift point after the first); most
power-up starts stopped between 2.7 and 13.3 us. The `op` failures came
from the dummy units of the drawn array (note 33). The power-up stops are
not explained: the held power-up at tt and -40 C stops at 7.649 us with the
drawn array, with its schematic, without the dummies and with the npn
model's quasi-saturation switched off, and runs through with a 1 ns step
limit, so they hang on the step sequence. The held benches no longer power
up except from their settled corner (note 34).

## 32. Mismatch sample 7 read 2.9 % low after calibration

In the CI run's drift bench of an earlier tree, mismatch sample 7 at tt
calibrated to code 34 and then read 582.87 mV at -40 C and 583.32 mV at
-10 C in its held points, 17 mV below 600 mV. The held circuit was a
different die from the one that had been calibrated (note 35).

## 33. Dummy npn units end every operating point

With the drawn `vref_qarray` in the netlist, the `op` of the held circuit
failed after gmin and source stepping at tt from the settled node voltages
of the same circuit, and printed "The temperature limiting function
received NaN". With the schematic array it converged at once (603.55 mV).
Of the four drawn leaves only the array did this, and only through its 16
dummy units, whose four terminals all sit on vssa: the kit's npn13G2 VBIC
card, with quasi-saturation (rci > 0), returns NaN for a unit that carries
no current. With the dummies' rci at zero, or with the dummies left out,
the same `op` converged (603.49 mV). Tying the dummies' collectors to VDDA
did not help, since the internal and external base-collector voltages are
still equal at zero current.

A unit whose terminals share one net carries no current and loads no node,
so the command benches drop such npn13G2 instances from their copy of the
netlist (`heldop.idle_netlist`), for the calibration transient and the held
points alike. The mismatch draws of the devices that follow move, which
gives another sample of the same distribution. The layout keeps its dummy
ring, and the decks that signoff runs unchanged (system, startup, offset)
keep the dummies.

## 34. Held points by DC sweeps from a transient state

The held benches now start from a transient state of the circuit at its
own corner, never from an `op` alone. `drift` and `line` take the last node
voltages of their calibration transient (renamed from the system circuit
to the held one) and hold the code. One slow rotation of the held circuit
(the calibration state pinned as initial conditions, 80 us in the first
state and 30 us in each further one) gives each DEM state's node voltages;
each state's `op` at the calibration temperature and supply converges from
them, and DC sweeps carry it in 1 K steps to both ends of the temperature
range (supply points get one op each, below). A state's operating point does
not start Newton in the next state: in mismatch sample 11 at tt the nine
static states spread from 591.4 to 621.1 mV at 27 C, since one unit's area
error appears whole at the output until the rotation averages it. A DC sweep of
a pointer that shares the Q1 role between two units stopped in the npn
model's NaN halfway.

The static states give the period mean at each point. The rotation's own
effect comes from one transient at the calibration temperature with the
role rotating every microsecond: in sample 11 its mean was 600.85 mV
against 602.45 mV for the static mean, with 0.24 mV of half ripple, and at
the nominal tt corner, where all states are equal, 602.11 against
603.45 mV, so the difference comes from the handovers themselves. The
accuracy figure moves the static means by that difference and adds the
half ripple either side.

In the first sweeps every state fell by 28 mV between -1 and -2 C: a DC
sweep gives a B source's `time` the value of the swept variable, and the
held drive's `cal` level was written as `time < trel`. Levels with trel = 0
no longer depend on `time`.

At ss_cold (2.3 V, -40 C) every DC sweep of the held circuit stops after
its first point ("timestep too small" in a unit of the array), in
temperature and in supply, in 1 mV and 1 K steps alike, with the drawn
array or its schematic, with `itl2=500` and with selft=0 on the units,
while an op from the same nodeset converges. The supply axis therefore
takes one op for every 0.1 V, which works at all three corners. In
temperature, ops chained from the point before reached 113.75 C at ss_cold
and then landed at 188 to 194 mV, so drift, accuracy and the model have no
figure there. The same sweep from psrr's settled state stops the same way,
also with the hbt models at typical, while with the MOS models at typical
(ss_cold's supply and temperature kept) it ran on past five minutes, so
the ss MOS at 2.3 V and -40 C are involved. The cause is open. In the CI
run of e6ae8f9 mismatch sample 4 also had no operating point in DEM state 2.

psrr and noise settle the held circuit by a 100 us power-up at their
corner, which completes at tt (27 C), ss_cold (-40 C) and ff_hot (125 C),
and their `op` converges from it without the dummies. stab_core's opened
loop stops in that power-up at 13.0 us at ss_cold, and its op ran out of
the bench's 15 minutes at ff_hot.

## 35. Held decks calibrated one die and measured another

With the held points running, four of the 12 tt samples read 583.0 to
613.1 mV after calibration (errors of 2.4 to 3.3 %), while the nominal
corner read 602.1 mV. In sample 11 (code 37, 583.0 mV) the amplifier's
inputs stood 3.4 mV apart in run, and a DC search of the held circuit in
calibration flipped between codes 29 and 31, while the calibration
transient's integration nulled at code 37.0 (slopes of -7.2 and +6.8 mV/us
at codes 36 and 38). The kit draws mismatch per instance in netlist order,
and vref_top places 23 kit buffers and 18 up-shifters ahead of the analog
top, so the held deck, which started with the analog top, gave every analog
device other draws than the calibration transient had: the code found
belonged to another die.

The held decks now place the same buffers and up-shifters ahead of the
analog top, in the same order, with their inputs on vss
(`heldop.front_end`). In sample 11 the DC search then flips at code 37, the
amplifier's inputs stand -2.55 mV apart in calibration as in the
transient, and the output reads 600.85 mV (rotating) with a 6.2 ppm/C box
from -40 to 125 C.


## 36. Code of the held benches from a DC search (dropped)

A calibration transient of the whole circuit costs about 4.5 CPU-minutes,
and the held benches run 21 of them in a CI run (drift at 15 corners and
samples, line at three, model at three). A search on DC states of the held
circuit was tried in its place: a 100 us power-up in calibration gave the
nodeset, and each trial took an op with the amplifier's reset open, where
the integrator stands at a rail on the side of the residue, keeping the bit
when ea_out was below ea_ref, as the controller does. It cost 2.4
CPU-minutes a drift run instead of 6.3, but it found code 29 at tt where
the transient with the controller finds 31 (607.65 mV instead of 602.1 mV),
36 instead of 37 in sample 11, and its trial op failed at ss_cold and the
following slow rotation at ff_hot. The DC decision takes the amplifier's
DC gain at a rail, not the slope of the integration that the comparator
reads, so it does not stand in for the controller. The held benches keep
the calibration transient.

## 37. Core mirror sigma at its budget in the mismatch run

The `core_open` bench opens the core loop at `pg` and reads the mirror
ratios where va = vb, with every drain at its own operating voltage. Over
the 12 seeds at tt in the CI run of e6ae8f9 it gives 0.0646 % (M2/M1) and
0.0661 % (M3/M1) at 1 sigma, against the 0.06 % of each ratio, and the
model's block decks give 0.0647 and 0.0689 % over 11 seeds. The systematic
ratios read 0 at every corner. Twelve samples give the sigma to about
20 %, so the mirror sits at its budget rather than clearly over it. With
sigma falling as 1/sqrt(area), about 1,950 um2 a branch instead of
1,600 um2 would bring 0.066 % to 0.06 % (open).

## 38. Where the calibrated output sits at tt

The model splits its 603.67 mV at tt and 27 C (scratch run of the model
bench) into the ideal bracket (596.30 mV), the rest of the core (+5.72 mV,
mostly the npn13G2 delta VBE at 1:8, which is 2.4 % above VT ln 8 at 27 C,
1.3 % at -40 C and 4.1 % at 125 C, with 0.35 mV from the start-up block's
qs units), the residue after calibration (+1.26 mV, -0.249 mV times
g = -5.05) and the buffer (+0.40 mV). At ss_cold the model puts the
calibrated output at 609.46 mV at 125 C, against the 609 mV edge of row 1;
the held sweeps give no transistor figure there (note 34).

## 39. DEM pointer with no way back from an upset

The pointer rotated as a ring (`sel <= {sel[7:0], sel[8]}`), so a state
with two units or none in the Q1 role, after a supply glitch or a single
upset of its flops, would have rotated for ever with `done` high and the
output far off. The pointer now shifts in a zero and reloads unit 0 after
unit 8, or whenever it holds no unit, so any upset clears within one
period. The controller's bench forces three such states in run
(`000010001`, `100000100`, `000000000`): with the ring each stays
unrecovered after nine clocks, with the reload each is back on unit 0
within nine clocks and rotates one-hot from there (`make logic`).

## 40. Buffer margin bench without the core's source

`stab_buf` drove the buffer from an ideal 0.6 V source through 150 kohm
with no capacitance and biased it from an ideal diode, while in the circuit
`vin` is `vbg`, fed by M3 into R2 with the 40 pF of C_bg. The planted fault
that removed the buffer's 2 pF input capacitor was caught only because the
bench lacked C_bg. The bench now takes the core's M1 (as the `pg` diode at
the branch current), M3 with its cascode bias, C_pg and C_bg from
`vref_core` and R2 from the resistor array, with one correction of the
branch current that puts `vbg` at 600 mV. At tt, ss_cold and ff_hot
(scratch runs of `signoff sim ... stab_buf`) the margin is 67.5, 69.0 and
65.9 degrees, and without the 2 pF it is 67.5, 69.0 and 65.9 degrees, so
that capacitor no longer sets the margin in the circuit. None of the size
slips tried on the buffer lowered the margin (a ten times wider input pair
gave 62 degrees, a longer or wider load mirror, a smaller or larger tail
and 2 pF at `vout` or at the mirror node all gave 62 to 107 degrees), so
the planted buffer fault is now the load mirror's gate taken from the
output side, which turns the feedback positive.
