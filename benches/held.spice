* =============================================================================
* held.spice  Controller outputs held for the held-code benches
* =============================================================================

* Stands where the controller's output bridges sit in vref_top: VDDL-level
* sources with 0.1 ns edges on the bridge nets, which the kit buffers and the
* up-shifters then carry to the analog top as in the whole circuit. The code
* is fixed and done is high.
*
* The Q1 role starts on unit state. With first beyond the analysis it stays
* there, so an operating point and a short transient see one DEM state. With
* first inside it, the role advances one unit every dwell from first, as the
* controller advances it on each clock edge in run. With trel > 0 the
* circuit starts in calibration (cal and irst asserted) and leaves it as the
* controller's release does: cal falls at trel and irst 1 us later. mode = 1
* keeps cal asserted.
.subckt vref_held vddl vss done_a cal_a irst_a strobe_a
+ d0_a d1_a d2_a d3_a d4_a d5_a
+ sel0_a sel1_a sel2_a sel3_a sel4_a sel5_a sel6_a sel7_a sel8_a
+ code=32 state=0 mode=0 trel=0 first=1 dwell=1u

.param edge = 0.1n
.param held = {trel > 0 ? 1 : 0}
.param period = {9*dwell}

* ---------------------------------------------------------------------------
* sequence
* ---------------------------------------------------------------------------
vdone  done_a  vss {vddl}
vstb   strobe_a vss 0
vcal   cal_a   vss pulse({vddl*max(mode, held)} {vddl*mode} {max(trel, edge)} {edge} {edge} 10 20)
virst  irst_a  vss pulse({vddl*held} 0 {max(trel + 1u, edge)} {edge} {edge} 10 20)

* ---------------------------------------------------------------------------
* code
* ---------------------------------------------------------------------------
vd0 d0_a vss {vddl*(code - 2*floor(code/2))}
vd1 d1_a vss {vddl*(floor(code/2) - 2*floor(code/4))}
vd2 d2_a vss {vddl*(floor(code/4) - 2*floor(code/8))}
vd3 d3_a vss {vddl*(floor(code/8) - 2*floor(code/16))}
vd4 d4_a vss {vddl*(floor(code/16) - 2*floor(code/32))}
vd5 d5_a vss {vddl*(floor(code/32) - 2*floor(code/64))}

* ---------------------------------------------------------------------------
* DEM pointer
* ---------------------------------------------------------------------------
* Unit k takes the role at first + ((k - state - 1) mod 9) dwell and holds it
* for one dwell a period. The unit that starts in the role is high until
* first and comes back after eight dwells.
xs0 sel0_a vss vref_held_unit unit=0 state={state} first={first} dwell={dwell}
xs1 sel1_a vss vref_held_unit unit=1 state={state} first={first} dwell={dwell}
xs2 sel2_a vss vref_held_unit unit=2 state={state} first={first} dwell={dwell}
xs3 sel3_a vss vref_held_unit unit=3 state={state} first={first} dwell={dwell}
xs4 sel4_a vss vref_held_unit unit=4 state={state} first={first} dwell={dwell}
xs5 sel5_a vss vref_held_unit unit=5 state={state} first={first} dwell={dwell}
xs6 sel6_a vss vref_held_unit unit=6 state={state} first={first} dwell={dwell}
xs7 sel7_a vss vref_held_unit unit=7 state={state} first={first} dwell={dwell}
xs8 sel8_a vss vref_held_unit unit=8 state={state} first={first} dwell={dwell}
.ends vref_held

.subckt vref_held_unit out vss unit=0 state=0 first=1 dwell=1u
.param edge = 0.1n
.param starts = {unit == state ? 1 : 0}
.param slot = {unit - state - 1 + 9 - 9*floor((unit - state - 1 + 9)/9)}
vsel out vss pulse({vddl*starts} {vddl*(1 - starts)} {first + (1 - starts)*slot*dwell} {edge} {edge}
+ {(starts ? 8 : 1)*dwell - edge} {9*dwell})
.ends vref_held_unit
