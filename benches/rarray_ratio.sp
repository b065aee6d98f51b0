rarray_ratio: resistor ratios of the drawn rppd array
* =============================================================================
* rarray_ratio.sp  Resistor ratios of vref_rarray at the core bias
* =============================================================================

.param v_branch = 0.65
.param v_ptat   = 0.054
.param v_out    = 0.60

* -----------------------------------------------------------------------------
* Array at its operating voltages
* -----------------------------------------------------------------------------
* Each end is held at the voltage it sees in the core, so the ratios include
* the rppd voltage and bulk coefficients at the real common mode of each string.
xdut va vb vq2 vbg 0 vref_rarray
vva  va  0 {v_branch}
vvb  vb  0 {v_branch}
vvq2 vq2 0 {v_branch - v_ptat}
vvbg vbg 0 {v_out}

.control
set num_threads=1
op
let r1a = v(va) / (-i(vva))
let r0  = (v(vb) - v(vq2)) / i(vvq2)
let r2  = v(vbg) / (-i(vvbg))
let r1b = v(vb) / (-i(vvb) - i(vvq2))
let r1_r0 = r1a / r0
let r1b_r0 = r1b / r0
let r2_r0 = r2 / r0
echo "r2_r0 = $&r2_r0"
echo "r1_r0 = $&r1_r0"
echo "r1b_r0 = $&r1b_r0"
let r2_ohm = r2
let r1a_ohm = r1a
echo "r0_ohm = $&r0"
echo "r2_ohm = $&r2_ohm"
echo "r1a_ohm = $&r1a_ohm"
.endc
.end
