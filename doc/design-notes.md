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

## 7. Whole-circuit transients stop at DEM handovers and in power-up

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
in power-up (note 31). The ff_hot power-up stop came from the kick's pull-up stack (note 41), and
the remaining stops that a looser solver setting showed came from the core
mirror's series node and the units' self-heating (note 45). With those
mended the note is closed.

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

## 31. Held points from op or power-up (superseded by note 46)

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

## 34. Held points by DC sweeps from a transient state (ss_cold part superseded by note 46)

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
and 2 pF at `vout` or at the mirror node all gave 62 to 107 degrees, and
Riso from 200 ohm to 20 kohm in the schematic route 62 to 98 degrees). The
load mirror's gate taken from the output side leaves the loop gain with no
unity crossing, so the bench gives no figure, and the sign-off's fault
check counts only a row that goes from met to missed. The planted circuit
fault is therefore now in the amplifier: its dp diode load drawn with six
of eight fingers moves the offset before calibration to -28.3, -26.2 and
-32.4 mV at tt, ss_cold and ff_hot (scratch runs of the `offset` bench),
which row `offset_corners` catches.

## 41. Kick pull-up stack stopped the ff_hot power-up at -40 C

The `system` run at ff_hot and -40 C stopped at 2.787 us in the power-up
("timestep too small" in `xq3` of the drawn array, after the npn model's
"temperature limiting function received NaN"). A copy of the deck with the
start-up and core nodes saved (schematic start-up block, extracted leaves)
showed the state of the kick's pull-up, six hv PMOS of 0.45 um by 20 um in
series with their gates on vssa. While VDDA rose from 0.6 to 1.0 V every
device of the stack was deep in subthreshold, the kick sat near 21 mV and the
core had not started (`va` 8 mV). The inner nodes were set by leakage alone:
`pu1` fell from 0.35 to 0.23 V while VDDA rose from 0.58 to 0.70 V, and `pu3`
went from 0.42 to 0.16 V and back to 0.68 V over the last 0.29 us while `pu2`
stood between 0.71 and 0.84 V and `pu4` near 0.6 V.

Fix: the pull-up is one rhigh resistor from VDDA to the kick, 0.5 um wide in
30 legs of 94 um (about 9.3 Mohm at 27 C). The kick node follows VDDA from
the start of the ramp (about 1.4 us late on the 10 us ramp at ff_hot and
-40 C), and `mk` pulls `pg` down once VDDA passes its threshold. qs release
the kick as before. In the repaired power-up at ff_hot and -40 C the core
started near 7.5 us (VDDA 2.7 V) and the kick was below 40 mV from 9 us on
(copy of the deck with the same nodes saved, 40 us).

Into a kick held at 50 mV (DC deck of the pull-up alone at the kit's
corners) the resistor gives 350 nA at tt, 3.3 V and 27 C, where the stack
gave 355 nA, and 158 to 609 nA over the three corners at -40, 27 and 125 C
against 106 to 562 nA for the stack. The resistor's current rises with
temperature (TC1 -2300 ppm/K) where the stack's fell, as does the PTAT
current of Q2 and so of the qs units.

The loading of vq2 in run is unchanged at tt. In a copy of `core_open` that
also reads the qs base current and the kick at balance (loop opened at `pg`,
va = vb, schematic start-up block), `vbg` is 602.034 mV with either pull-up at
tt and 27 C, and the qs base current 4.819 nA against 4.828 nA. The
differences in `vbg` (resistor less stack) at the other points are given in
the table below. At 125 C the larger pull-up current holds qs a little less
deep in saturation and lowers their base current (15.7 against 17.4 nA at
ss_cold). From 2.3 to 3.6 V at tt and 27 C, `vbg` moves by -0.057 mV with the
resistor and by -0.112 mV with the stack. The whole qs base current is worth
about +0.35 mV at tt (note 38), not the +0.6 mV estimated in note 30.

The differences in `vbg` at balance are listed by corner and temperature.

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | +0.029 mV | 0.000 mV | -0.130 mV |
| ss_cold | -0.002 mV | | -0.138 mV |
| ff_hot | +0.026 mV | | -0.172 mV |

Each run below is one scratch `signoff sim signoff/vref.toml` run of the bench at the
corner and temperature named (schematic start-up block, extracted
`vref_qarray`, `vref_rarray`, `vref_pair` and `vref_route`). The last column
gives the figures in the README before the change.

| bench, corner, temperature | output | settled | done | code | VDDA current | before |
|---|---|---|---|---|---|---|
| system, ff_hot, -40 C | 599.805 mV | 133.17 us | 123.5 us | 31 | 49.84 uA | stopped at 2.787 us |
| system, ff_hot, 125 C | 600.22 mV | 138.51 us | 129.5 us | 31 | 48.53 uA | 600.4 mV, 134.5 us |
| system, tt, 27 C | 603.03 mV | 49.26 us | 125.5 us | 31 | 44.61 uA | 603.0 mV, 48.1 us |
| system, tt, -40 C | 601.55 mV | 43.63 us | 125.5 us | 31 | 44.95 uA | 601.5 mV, 40.8 us |
| system, tt, 125 C | 603.42 mV | 64.23 us | 130.5 us | 31 | 43.79 uA | 603.5 mV, 66.6 us |
| system, ss_cold, -40 C | 604.31 mV | 59.29 us | 133.5 us | 31 | 40.82 uA | 604.3 mV, 57.0 us |
| system, ss_cold, 125 C | 608.74 mV | 89.20 us | 135.5 us | 31 | 39.86 uA | 608.9 mV, 93.1 us |
| startup, ff_hot, -40 C | 599.79 mV | | 622.5 us | | | 599.8 mV |
| startup, ff_hot, 125 C | 600.21 mV | | 555.5 us | | | 600.4 mV |
| startup, ss_cold, -40 C | 604.31 mV | | 938.5 us | | | 604.3 mV |
| startup, tt, -40 C | 601.54 mV | | 679.5 us | | | 601.5 mV |
| startup, ss_cold, 125 C | 608.74 mV | | 836.5 us | | | 608.9 mV |

On the 1 ms ramp at ss_cold and -40 C `done` rose at 938.5 us with either
pull-up (the stack in a copy of the `startup` deck at that corner, 604.31 mV
as with the resistor). There `ready` waits for the amplifier's headroom
(VDDA 1.89 V at 822.5 us), long after the stack had released the kick
(VDDA 1.23 V), so the kick does not set the time to `done`.

These runs predate the level trim of note 43 and the single mirror devices
of note 45; the CI run's figures are in the README.

## 42. Residue of the search centred by a half leg of the DAC

The controller keeps a trial bit when cmp = 0, so the search ends on the
highest code whose residue still lies on the cmp = 0 side. The residue after
calibration was therefore 0 to +1 step at the output (0 to about 2.65 mV at
tt, +1.26 mV in the model), not the half step either side of the budget.

The R-2R ladder of `vref_dac` now splits its last I/64 once more, into a half
leg (I/128) and the termination (I/128). The half leg is steered by cal and
calb (the up-shifted VDDA levels already in `vref_analog`). It sits on trimn
during the search and on trimp from release. Current into trimp raises the
effective vb - va, as a higher code does, so the run trim is that of the
found code plus exactly half a step, and the residue lies within half a step
either side. The division of every other leg is unchanged, because R + 2R || 2R
is again 2R. The model holds the same shift as SEARCH_SHIFT: the search sees
the run trim of its code less half a step.

`benches/cal_check.py` now reads va - vb in run over the last 18 us of a
200 us transient (two rotation periods) and passes a case only when its code
is within one of the ideal code and its residue is within half a step. All
cases of the three corners run in one pool of two.

| corner | residues of the seven cases (mV) | half step (mV) | result |
|---|---|---|---|
| tt | -0.053, +0.234, +0.047, -0.078, -0.167, -0.033, -0.104 | 0.271 | 7 of 7 |
| ss_cold | -0.069, +0.230, +0.037, -0.102, -0.196, -0.006, none | 0.272 | 6 of 7 |
| ff_hot | +0.016, +0.311, +0.104, +0.012, -0.071, -0.042, +0.092 | 0.269 | 6 of 7 |

Run: `python3 benches/cal_check.py --corner tt ss_cold ff_hot --jobs 2`
(schematic, doc/cal-check.md). Every code is within one of the ideal code.

Two cases fail:

- ss_cold, -14 mV forced: the transient stopped at 80.5 us, during the
  search, with "timestep too small" in the npn13G2 of unit 0 (the stop of
  notes 7 and 28). The same case reached code 5 on the tree before this
  change with a 175 us transient. The solver setting is that of
  `[spice] options`, so the case is open.
- ff_hot, +1.3 mV forced: code 34 (ideal 33.4) with +0.311 mV in run,
  0.043 mV beyond half a step. At trial 34 the search saw about +0.04 mV on
  the far side of its decision point and still kept the bit, so at ff_hot the
  decision point of the search sits about 0.04 mV away from the run's zero.
  The residues follow the forced offsets and codes exactly (va - vb plus
  the forced offset less the code's trim is within 0.02 mV of a constant,
  step 0.536 mV), so the run reading is sound. If the half leg is exactly
  half a step, the seven cases put the search's decision point 0.042 to
  0.197 mV above the run's zero at ff_hot, -0.037 to 0.103 mV at tt and
  -0.042 to 0.074 mV at ss_cold. The half leg itself is not the cause. The
  DAC alone at its operating point (schematic, pg from a diode-connected
  unit at 4 uA, trimp and trimn held at 1.3 V, code 30 with cal high and
  low, then code 31) moves by 0.5016, 0.5041 and 0.5018 of a step at tt,
  ff_hot and ss_cold from search to run, 0.002 mV at most from half. The
  offset therefore lies in the search's decision (the comparator's offset
  over the integration gain, or the reset level of ea_out against ea_ref)
  and was not separated further (open).

## 43. Level of the nominal die set by one short R2 unit

`system` at tt and 27 C read 602.35 mV with the half leg and the larger core
mirror (`signoff sim signoff/vref.toml system --corner tt --at temp=27 --out
build/run/system_tt_a`, extracted qarray, rarray, pair and route). The output
is R2 times the M3 current. One R2 unit at the centre of the middle row (unit
15 of the string) is now drawn 15.26 um long instead of 17.4 um, in
`spice/gen_rarray.py` and `layout/vref_rarray.py` alike. The rppd ends add
about 70 ohm to each unit, so the length comes from the kit's model at tt
(4540.4 ohm at 17.4 um, 3990.6 ohm at 15.26 um, 256.9 ohm/um), a cut of 0.121
unit.

The runs below are `signoff sim signoff/vref.toml system` with the options
shown.

| run | R2 | vref |
|---|---|---|
| `--corner tt --at temp=27 --out build/run/system_tt_a` | 31 units | 602.351 mV (tt, 27 C) |
| `--corner tt --at temp=27 --out build/run/system_tt_b` | 30.879 units | 600.019 mV (tt, 27 C) |
| `--corner ss_cold --at temp=-40 --out build/run/system_ss_cold_m40` | 30.879 units | 601.287 mV (ss_cold, -40 C) |
| `--corner ss_cold --at temp=125 --out build/run/system_ss_cold_125` | 30.879 units | 605.823 mV (ss_cold, 125 C; 608.9 mV before) |
| `--corner ff_hot --at temp=125 --out build/run/system_ff_hot_125` | 30.879 units | 597.385 mV (ff_hot, 125 C) |

All from the extracted leaves, with code 31 in every run. The `system` deck
calibrates at the temperature of its run, so the 125 C figure at ss_cold is
not the -40 C calibration heated to 125 C that the model gives (606.38 mV).
At ff_hot and 125 C the output last leaves the 6 mV band at 129.1 us, 3.6 us
after done, so the step at release there exceeds 6 mV.

The sensitivity is 19.3 mV at the output for each unit of R2, or 1.10 mV for
each um of the trimmed unit's length.
`signoff run signoff/vref_rarray.toml` gives DRC 0 and LVS match, and its row
r2_r0 reads 3.8592 to 3.8593 against the window of 3.871 to 3.879, which is
centred on 31/8. The row's window belongs to the old ratio and must be moved
to the new nominal, 3.859 ± 0.004.

## 44. Core mirror at 2,025 um2 a branch

Each half of the three core mirror branches is now w=45u l=22.5u (ng=4),
1,012.5 um2, at the same W/L. With sigma falling as 1/sqrt(area), the
0.066 % of M3/M1 at 1,600 um2 (note 37) should become about 0.059 %. The halves became one device each in note 45. The extra
gate capacitance (about 4 pF on pg in all) adds to C_pg. In `system` at tt
the output settles within 6 mV at 48.1 us (48.1 us before) and done rises at
125.5 us with code 31 (system_tt_b).

The model's mismatch samples (12 at each corner, `signoff sim
signoff/vref.toml model_blocks --corner tt,ss_cold,ff_hot --samples 12 -j 2`)
give M2/M1 and M3/M1 sigmas of 0.0578 and 0.0586 % at tt, 0.0685 and
0.0701 % at ss_cold and 0.0464 and 0.0464 % at ff_hot. At ss_cold the ratios
remain above 0.06 %.

## 45. Whole-circuit stops closed: the mirror's series node and the units' self-heating

With `xtrtol=7` (ngspice's own trtol, which XSPICE parts lower to 1) the
`system` run at tt and -40 C stopped at 7.64 us in the power-up, as in note
7, and with the repaired kick at 8.34 us; ff_hot at -40 C stopped at 74.6 us
in calibration. A copy of the deck with every node saved (scratch, extracted
leaves) showed the node between the two series halves of the core mirror
(`m1s`, `m2s`, `m3s`) swinging 1.98, 1.47 and 2.31 V over the last 0.3 us,
with VDDA at 2.75 V, `pg` at 1.89 V and the lower halves' drains at 2.38 V:
with the cascodes still off and no branch current, the series node is held
by nothing but the channel charge of two 22.5 um devices, and it fell more
than a volt below its own drain. The DAC's feed node and the ready copy's
series node moved the same way. Each branch is now one 45u/45u device
(2,025 um2, W/L 1), which has no inner node. `core_open` at the three
corners reads both ratios at exactly 0 % as before, and over the 12 seeds at
tt 0.039 and 0.050 % (scratch runs). Note 20's rule keeps hv devices at 20
um or less only where two of them share a node.

With the mirror mended the tt -40 C run then stopped at 75.6 us in calibration
("timestep too small" in `xq3`, and once "the temperature limiting function
received NaN"). The extracted `vref_qarray` carries the kit's default
selft=1, while the schematic sets selft=0. With selft=0 written into a copy
of the extracted netlist, and again with `altermod ... rth=0` on the nine
units (dummies left as drawn), the same run completed with identical figures
(598.524 mV, settled at 42.0 us, 3.1 CPU-minutes). The whole-circuit decks
now set rth = 0 on the nine units before their transient, which is what the
schematic's selft=0 means, since a unit's self-heating at 1.5 uA is about
0.01 K.

With both causes mended, `xtrtol=7` (ngspice's own trtol, which the XSPICE
parts lower to 1) let all nine `system` runs complete at about 3.3
CPU-minutes each against 8, but three of the six `startup` runs stopped in
run, at 491.6, 652.5 and 873.6 us, each at a DEM handover: while the
up-shifters break before they make, `va` holds no unit for a few ns and
rises at about 80 V/us on its wire capacitance, and the unit changing sides
floats. A copy with 2 pF on `va` and `vb` moved the stops (one of two
still stopped, at 634.5 us). The solver setting therefore stays at
XSPICE's trtol of 1, with which every run of the CI run completed.

## 46. Held points at ss_cold fail in the solver

At ss_cold the held circuit has an operating point at every temperature,
but ngspice does not reach it the way it does at the other corners. A DC
sweep of temperature stops after its first step, and an `op` from a
`.nodeset` converges from -40 to about 80 C and fails above about 85 C,
even when the nodeset holds the node voltages of the solution itself. In a
scratch run at 105 C (DEM state 7, nominal die) the `op` from the node
voltages of the solution went to gmin stepping with KLU and with the
default solver, and Newton alone did not converge in 3,000 iterations.
ngspice's `op` restarts every device from its own junction guess and
clamps only the named nodes, so the internal nodes of the npn13G2, PSP and
r3_cmc devices do not start at the solution. Source stepping reached it
(608.687 mV) after 48 s of CPU, and a static transient of the held circuit
from the 100 C point's node voltages settled to 608.6865 mV, the same
value, within 600 us. At tt the `op`s failed from 60 C up when they were
chained 15 K apart without gmin stepping, while the DC sweeps ran through,
and in mismatch sample 4 at tt three DEM states failed at 110 and 125 C.

An `op` far from its nodeset can also land on a saddle of the loop. At
ss_cold and 125 C the design review's runs found an equilibrium at 188 mV
with the kick on (1.76 V), `ready` low, `pg` at 1.30 V, `va` at 0.43 V and
`vb` at 0.40 V; a transient of the held circuit started there left it and
reached 590 mV at 141.7 us and 608.0 mV at 200 us. The circuit does not
stay there, but an `op` can return it.

Each DEM state's points are now taken as follows. The state's own
transient gives the nodeset at the calibration temperature or supply,
where an `op` gives the first point. In temperature, DC sweeps in 1 K
steps carry it to both ends where they run (tt and ff_hot). Where a sweep
stops, `op`s are chained from its last good point, every `op` of one
ngspice session starting from that session's nodeset, and a point whose
`op` fails or lands outside the window starts a new session from the last
good point. A point that fails as the first of its session is settled by
an 800 us static transient (steps up to 50 us) from its neighbour's node
voltages, whose output must move less than 5 uV over the last 200 us, and
so are the points beyond it on that side. Every point must lie in the
window: output and `vbg` between 500 and 700 mV and the kick below 0.5 V.
The `op`s run without gmin and source stepping, so a failed `op` costs
about 3 s of CPU instead of 30 to 50 s. The temperature points are every
15 K from -40 to 125 C, with 27 and 60 C. In supply, each state's `op`s
are chained every 0.1 V.

In the ss_cold drift run the points from -40 to 80 C came from chained
`op`s and 95, 110 and 125 C from settling in all nine states, and rows 1,
2 and the model now have figures at ss_cold (table in note 42; the model's
err_mv is 0.479 mV, at 125 C).

## 47. Controller path lowercased in the command benches

The command benches wrote the controller's absolute path into d_cosim's
`sim_args`. ngspice lowercases the whole netlist, so in a folder with
capital letters Icarus found no file ("Unable to open input file") and the
calibration transient ran on with no controller until "done did not rise".
The held benches now copy `build/rtl/vref_sar.vvp` into the run folder and
name it `./vref_sar.vvp`, and a bench stops as soon as a line of ngspice's
output says that the controller did not load. In a scratch check from a
folder named `CapsDir`, the absolute path stopped the run after 0.17 s
with "Unable to open input file" for the lowercased path, and
the relative path ran.

## 48. Held drive through the buffers and up-shifters of vref_top

The held decks drove the analog top's controls at VDDA levels from ideal
sources behind 1 kohm, with `selb = vdda - sel` on 5 ns ramps, so the unit
that changed sides had both switch pairs half on mid-edge, while the
up-shifters of `vref_top` break before they make. The held decks now place
`vref_top`'s kit buffers and up-shifters in its instance order (the
mismatch draws follow it, note 35) and its wire loads after the analog top,
and drive the bridge nets (`sel0_a` and so on) from VDDL-level sources with
0.1 ns edges, as the output bridges do. The front end keeps `vref_top`'s net
names, so the calibration transient's node voltages start the held circuit,
buffers and up-shifters included.

A DEM state started directly in the next switch setting from the previous
state's node voltages stopped after 1 ns at ff_hot ("timestep too small" in
an npn unit), so each state of the slow rotation now starts in the previous
state and hands the role on after 1 us through the drive.

With the real drive the rotation moves the output by -0.333 mV at -40 C and
-0.543 mV at 125 C on the nominal tt die, against the -1.33 mV that the
design review found with the old drive, and the held output at 27 C reads
603.03 mV against 603.0 mV from the whole circuit's `system` run at tt. At
ff_hot it reads 600.40 mV at 125 C against 600.4 mV from `system`.

## 49. Live rotation read after eight time constants

The live rotation was read from 39 to 57 us after a start in DEM state 0,
2.5 time constants of the core loop. It is now run at both ends of the
temperature range, each from state 0's point there, and read over two
whole periods after thirteen (117 us, 8 tau at 11 kHz). The means of the
two read periods are printed (`period_step_*_uv`) to show that the loop
has settled. Between the ends the rotation's shift and half ripple are
interpolated linearly in temperature. Row 1 takes each point's static mean
moved by the shift, with the half ripple on either side, and row 2 the box
of the moved means.

The held output below is the rotating period mean (static mean plus
shift); the ripple is half the peak-to-peak over the two read periods,
against the plan's +-0.5 mV.

| run | -40 C | 27 C | 125 C | ripple | row 1 | row 2 |
|---|---|---|---|---|---|---|
| tt, nominal | 601.514 mV | 603.028 mV | 603.553 mV | 0.004 mV | 0.597 % | 20.73 ppm/C |
| ss_cold, nominal | 604.350 mV | 606.826 mV | 608.866 mV | 0.002 mV | 1.478 % | 45.08 ppm/C |
| ff_hot, nominal | 599.819 mV | 600.773 mV | 600.405 mV | 0.005 mV | 0.145 % | 10.55 ppm/C |
| tt, mismatch sample 4 | 602.893 mV | 604.917 mV | 605.808 mV | 0.066 mV | 0.977 % | 29.21 ppm/C |

In sample 4 the nine static states spread from 585.6 to 636.5 mV at
125 C, and the rotation averages them to 605.81 mV with 0.052 mV of half
ripple there. Its rotation at 125 C stopped 1.8 ns after the handover at
5 us ("timestep too small" in unit 3) with step limits of 100 ns and 50 ns
alike and went through with `reltol=1e-4`; the held transients are now
repeated once with `reltol=1e-4` where they stop, and the repeat is
printed. The same repeat carried the stab_core power-up at ss_cold past
its stop at 13.27 us.

## 50. Simulation time of the held benches

The calibration transient now stops 0.9 us after `done` rises (at 127.5 us
at tt, 128.5 us in mismatch sample 4 and 130.5 us at ss_cold, against the
fixed 175 us before), keeps only the control and code vectors while it
runs, and writes every node voltage once at its stop (`wrnodev`): 131 to
171 CPU-seconds against about 270 before. The slow rotation that gives
each DEM state its nodeset is nine short transients (80 us for state 0,
31 us for each further state) that keep only their last microsecond,
about 30 CPU-seconds in all; ngspice resumed a halted transient only once,
so one transient with nine halts did not work. The two live rotations
cost 50 to 70 CPU-seconds each (about 6,500 time points, mostly at the
handovers), and each settled point of ss_cold about 8 CPU-seconds.

The table gives the CPU time of each part, as the bench prints it (child
processes, user and system).

| run | calibration | held points | rotations | total |
|---|---|---|---|---|
| drift, tt | 171 s | 80 s | 131 s | 6.4 min |
| drift, ss_cold | 151 s | 379 s | 110 s | 10.7 min |
| drift, ff_hot | 155 s | 93 s | 103 s | 5.8 min |
| drift, tt sample 4 (scratch) | 144 s | 151 s | 199 s (one repeat) | 8.2 min |
| line, ss_cold | 131 s | 87 s | | 3.6 min |
| line, ff_hot | 143 s | 173 s | | 5.3 min |
| model, ss_cold | | 483 s with its calibration | | 8.5 min with 23 s of block decks |
| model, tt | | 212 s with its calibration | | 4.0 min with 29 s of block decks |

The drift bench at tt costs about as much as before (4.1 to 6.4 minutes a
run in the CI run of e6ae8f9), the shorter calibration paying for most of
the two rotations. At ss_cold it costs 10.7 minutes, where it now gives
figures, and a mismatch sample whose states need settling or a repeated
rotation costs up to about 8 minutes.

## 51. Core loop gain at ss_cold below zero at DC

With the power-up repeated (note 49), stab_core at ss_cold reaches its AC
analysis (held output 604.451 mV) and crosses 0 dB at 12.28 kHz with
-97.3 degrees, but T is below zero at DC: -179.5 degrees and 101.4 dB at
1 mHz, -96 degrees at 1 Hz. At tt T is +105.0 dB at -0.9 degrees at 1 mHz
and the margin is 81.1 degrees; at ff_hot 79.3 dB and 80.9 degrees. The
bench's sweep now starts at 1 mHz, because the dominant pole sits below
1 Hz and the test at 1 Hz read the phase of the dominant pole rather than
the sign at DC. The bench gives no figure at ss_cold (open).

The opened network at ss_cold held its own loop: with every pg pin of the
amplifier on the probe's amplifier side, the amplifier's tail and reference
(biased from pg) closed a loop through pg_ea that the probe did not break,
which gave the opened loop a right-half-plane pole (its phase rose from
-180 degrees at DC to -96 degrees at 1 Hz, down to 1 nHz in a scratch
sweep). The probe now moves only the amplifier's output switches and run
capacitors to pg_ea, so the Miller loop stays whole on the amplifier's side
and every other loop through pg passes the probe. On the merged tree the
loop gain is then positive at DC at every corner, and the margin is 75.3,
73.6 and 73.2 degrees at 10.7, 9.8 and 8.2 kHz at ss_cold, tt and ff_hot
(scratch runs of `signoff sim ... stab_core`).

## 52. What sets the tilt at ss_cold

The table below gives the model's terms at each corner from -40 to 125 C, from
the nominal runs of `signoff sim signoff/vref.toml model_blocks --corner
tt,ss_cold,ff_hot --samples 0 -j 2 --out build/yield/nominal` (schematic
blocks with the extracted leaves).

| corner | output at -40 and 125 C (mV) | tilt | ideal bracket | remainder (npn delta VBE above VT ln 8, qs draw) | amplifier and buffer |
|---|---|---|---|---|---|
| tt | 599.09, 601.43 | +2.35 | -8.57 | +10.80 | +0.11 |
| ss_cold | 601.80, 606.38 | +4.57 | -6.77 | +11.18 | +0.17 |
| ff_hot | 597.31, 598.27 | +0.96 | -9.68 | +10.59 | +0.04 |

The remainder is nearly the same at every corner: the npn13G2 delta VBE at
1:8 exceeds VT ln 8 by 1.24 % at -40 C, 2.39 % at 27 C and 4.10 % at 125 C,
which adds about 9.3 mV over the range through R2/R0. The difference between
corners lies in the ideal bracket, (R2/R1) times the fall of VBE1. VBE1 falls
by 214.5 mV at tt, 211.3 mV at ss_cold and 216.4 mV at ff_hot over the range.
At ss_cold VBE1 sits 5.5 mV higher at 27 C (681.1 against 675.6 mV). The
lower saturation current of hbt wcs raises it by about 7.9 mV, and R0
(res wcs, 9.8 % higher) lowers the branch current by 8.9 % and VBE1 by
2.4 mV. A higher VBE falls less with temperature, by (VBE - VG0)/T: 5.5 mV over
300 K across 165 K is 3.0 mV, and times R2/R1 = 0.572 it is the 1.8 mV that
separates the ss_cold tilt from the tt tilt.

The first-order balance R1/R0 = 6.75 assumes delta VBE = VT ln 8, so the
nominal design is left with a rising tilt at every corner. On the model,
moving R1a and R1b by -2 % with R2 re-set for the same tt output at 27 C
(same parameter files) gives tilts of -0.14, +2.09 and -1.53 mV at tt, ss_cold and ff_hot, and the largest
excursion from 600 mV over the corners falls from +6.38 mV (ss_cold, 125 C)
to +4.90 mV. R1 is 54 units a side, so -2 % is about one unit less in each,
which changes the array's pattern. Not made.

## 53. Start-up run at ss_cold and -40 C stopped in the last decision

With the repairs of notes 41 to 45 the `startup` run at ss_cold and -40 C
stopped at 937.58 us ("timestep too small", named in `xq1`), while its
other five runs and every `system` run completed (scratch runs of
`signoff sim signoff/vref.toml startup`, and the same stop in the
clean-clone run of 101a633). On the 1 ms ramp to 2.3 V the calibration
there runs from VDDA = 1.9 V, where `ready` rises, to 2.16 V. A copy with
every node saved from 930 us shows the last strobe: the comparator's inputs
stand 56 mV apart (`ea_out` 0.70 V, `ea_ref` 0.76 V), yet its output node
`op` needs about 50 ns to fall from 2.07 to 1.25 V, because the hv NMOS
pair, with its gates near 0.7 V, is barely on at ss and -40 C. A `system`
run at ss_cold with VDDA held at 2.16 V stopped the same way at 86.7 us,
during a strobe, while at 2.3 V it completes.

The same deck with steps of at most 100 ns instead of 200 ns completed
(601.342 mV, `done` at 939.5 us, 17 CPU-minutes), but with 100 ns the
ff_hot run at -40 C stopped at 541.6 us, also in the calibration at low
VDDA, where it completes with 200 ns. The `startup` bench is therefore a
command bench that runs the deck with 200 ns and repeats a stopped run
once with 100 ns, printing the repeat. This is a solver workaround, not a
repair: the slow decision at the bottom of the supply range is a property
of the comparator and stays open (`signoff/pending`, comparator_low_supply).
A pair biased from a defined current, or `ready` held until the comparator
has headroom, would remove it.

## 54. Comparator tail, and the solver's own trtol tried again

The comparator's tail was a 0.3u/10u device. In a scratch deck of `vref_cmp`
alone it took 275 ns to decide a 2 mV input at ss, -40 C and VDDA = 1.9 V,
76 ns at 2.3 V and 33 ns at tt and 3.3 V. In a `system` run at tt and -40 C
with `xtrtol=7` (scratch, on a tree that also held the switch drivers of
the first two rows of the table below) the transient stopped at 75.559 us,
after a decision of the calibration, while `dp` was still falling towards
the tail node some 80 ns after the latch had settled. The tail is now
2u/1u: the same inputs are decided in 40 ns, 5.2 ns and 2.7 ns, and a 0.3 mV
input is still decided the right way round at tt and at ss, -40 C (no
mismatch in that deck). With the new tail, and the drivers of the second
row, the same `system` run completed with `xtrtol=7` in 22,920 time
points. The comparator's offset with the new tail was not measured over
mismatch; the 12 mismatch dies of the CI run of bee1255 calibrate as
before except sample 6, which ends one code lower and closer to 600 mV
(0.26 % against 0.61 % of accuracy).

`xtrtol=7` was tried again for the CPU budget (design note 45), in scratch
runs of `signoff sim` with the option added to a copy of
`signoff/vref.toml`, with these circuit changes, each on the six `startup`
runs:

| change to the tree | what the runs did |
|---|---|
| switch drivers whose pairs overlap, so each unit touches both sides for 1.7 to 4.2 ns | the five runs read completed, but the output moved by -5 to -6 mV (tt, -40 C: 593.41 against 598.60 mV) |
| non-overlapping make-before-break drivers (`ga` off through a 0.3u/16u NMOS, `gb` = sel nor ga), old tail | ff_hot at 125 C stopped at 491.61 us, both ss_cold runs stopped; the other three were not read to their end |
| as above, tail 2u/1u | the four runs read stopped (tt at 125 C at 614.51 us in a DEM handover) |
| `ga` off through a short NMOS and a 0.3u/16u limiter with a quiet gate, 20 fF on `ga`, tail 2u/1u | all six stopped |
| as above, with 100 kohm from each unit's collector to its base | the five runs that ended stopped |

The overlap shorts `va` to `vq2` through the unit that changes sides. With
the first make-before-break drivers the leaving unit's `ga` stood 0.31 V
above VDDA at the tt, 125 C stop (VDDA 2.03 V), lifted through the long
pull-down's gate when its input rose, and that device's inner nodes jumped
between steps. With the limiter the overshoot was 0.06 V and the handover
order held at the three corners from VDDA = 1.9 to 3.6 V (in a scratch deck
of two up-shifters and their drivers the entering unit was on 6.8 to 12.7
ns before the leaving one let go), yet every run still stopped, each 12 to
25 ns after a rising clock edge and always named in `xq1`. The one read
(tt, 125 C, 525.52 us) stopped in a comparator decision of the calibration
at VDDA = 1.73 V: `ready` lets the search start below the 2.3 V minimum of
the supply range. None of the driver changes is kept; the tail is. The DEM
handover still breaks before it makes (`signoff/pending`,
dem_handover_break), and `ready`'s supply threshold is listed under
ready_settled.

With XSPICE's trtol of 1 and the new tail, all six `startup` runs and all
nine `system` runs completed (scratch runs of `signoff sim
signoff/vref.toml` on this tree), each on its first attempt, with the same
figures as before to within 0.01 mV and the same codes. The ss_cold run at
-40 C, which had stopped in its last decision (note 53), completed with
steps of 200 ns (601.343 mV, `done` at 939.5 us, 20.8 CPU-minutes). The
`startup` bench therefore no longer repeats a stopped run: a stop fails
it. Note 53 is closed.
