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

## 7. Whole-circuit transients stop at DEM handovers (open)

The first sign-off run of `system` passed at tt (602.9 mV) and at tt and
-40 C, but stopped at ss_cold, ff_hot and tt at 125 C with "timestep too
small" in the npn13G2 model of unit 0, during calibration or at the first DEM
handovers after release. Three changes were tried in scratch transients of
the whole circuit and kept: the npn units run without self-heating
(selft=0, about 11 mK at 1 uW), each unit has a long always-on NMOS from
collector to base so that it stays diode-connected while both of its switch
pairs are briefly off at a handover, and the whole-circuit decks use Gear
integration. With them the second sign-off run passed `system` at tt and at
ss_cold, but tt at -40 C now stops at 65.5 us, ff_hot at 173.5 us and a
scratch run at 125 C at 232.5 us, again in unit 0. The cause is not found
yet; the rows that need these runs stay on the pending list.

## 8. Calibration bias is slow at 125 C

At 125 C the calibration bias took about 90 us to bring the core to its
operating point, because its output current (about 1 uA) must slew C_pg and
the amplifier's run capacitor on `pg`. Calibration starts on `ready` and so
runs while the core still moves (scratch transient, tt models at 125 C; done
rose at 134.5 us). This is left as it is in this cut, and the margin of row 5
at the corners is to be checked once the runs of note 7 complete.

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
then was 32. The cause is not found yet.
