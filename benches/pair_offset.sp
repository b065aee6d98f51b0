pair_offset: systematic input offset of the drawn EA input pair
* =============================================================================
* pair_offset.sp  Input offset of vref_pair at equal drain currents
* =============================================================================

.param v_cm    = 0.65
.param v_drain = 0.70
.param i_tail  = 4u

* -----------------------------------------------------------------------------
* Pair at the EA bias
* -----------------------------------------------------------------------------
* Both sources share the tail, as they do at balance behind equal
* degeneration, and both drains sit at the diode-load level. inp is swept
* about inn, and the offset is the gate difference where the drain currents
* are equal.
xdut vdda inn inp dn dp s s vref_pair
vvdda vdda 0 {vdd}
itail vdda s {i_tail}
vinn  inn  0 {v_cm}
vdiff inp inn 0
vdn   dn   0 {v_drain}
vdp   dp   0 {v_drain}

.control
set num_threads=1
dc vdiff -2m 2m 10u
let idiff = i(vdn) - i(vdp)

* no figure unless the currents cross inside the sweep
let ends = idiff[0] * idiff[length(idiff) - 1]
if ends < 0
  meas dc vos_v when idiff=0
  let vos_mv = vos_v * 1000
  echo "vos_mv = $&vos_mv"
else
  echo "pair_offset: no balance point within 2 mV"
end
.endc
.end
