qarray_dvbe: delta VBE of the npn13G2 array at 1:8 current density
* =============================================================================
* qarray_dvbe.sp  delta VBE of one unit against eight
* =============================================================================

* -----------------------------------------------------------------------------
* Bias
* -----------------------------------------------------------------------------
* Unit 4 carries the core's Q1 current alone and the other eight share the
* same current, so the density ratio is 8. Collector and base of each unit are
* tied, as in the core's diode connection.
iq1   0  n1  1.5u
iq2   0  n8  1.5u

* -----------------------------------------------------------------------------
* Device under test
* -----------------------------------------------------------------------------
xdut  n8 n8 n8 n8 n1 n8 n8 n8 n8  n8 n8 n8 n8 n1 n8 n8 n8 n8  0  vref_qarray

* -----------------------------------------------------------------------------
* Thermal voltage at the run's temperature
* -----------------------------------------------------------------------------
bvt   vt  0  v = 8.617333262e-5*(temper + 273.15)
rvt   vt  0  1meg

.control
set num_threads=1
save v(n1) v(n8) v(vt)
op

* ---- ratio of the measured delta VBE to VT ln 8 ----
let dvbe = v(n1) - v(n8)
let ideal = v(vt)*ln(8)
let dvbe_mv = dvbe*1e3
let ideal_mv = ideal*1e3
let vbe1_mv = v(n1)*1e3
let dvbe_ratio = dvbe/ideal
echo "vbe1_mv = $&vbe1_mv"
echo "ideal_mv = $&ideal_mv"
echo "dvbe_mv = $&dvbe_mv"
echo "dvbe_ratio = $&dvbe_ratio"
.endc

.end
