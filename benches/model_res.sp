model_res: resistances of the core's rppd array against temperature
* =============================================================================
* model_res.sp  R0, R1a, R1b and R2 of vref_rarray
* =============================================================================
*
* Each end is held near the voltage it sees in the core, falling with VBE
* over temperature, so the resistances hold the rppd voltage and bulk
* coefficients at the real common mode of each string.

.param v_branch = 0.66
.param v_slope  = -1.6m
.param v_ptat   = 0.055
.param v_out    = 0.60

xdut va vb vq2 vbg 0 vref_rarray
bva  na  0 v = {v_branch} + {v_slope} * (temper - 27)
bvb  nb  0 v = {v_branch} + {v_slope} * (temper - 27)
bvq2 nq2 0 v = {v_branch} + {v_slope} * (temper - 27) - {v_ptat} * (temper + 273.15) / 300.15
vva  na  va  0
vvb  nb  vb  0
vvq2 nq2 vq2 0
vvbg vbg 0 {v_out}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc temp -40 125 1
let r1a = v(va) / i(vva)
let r0  = (v(vb) - v(vq2)) / (-i(vvq2))
let r1b = v(vb) / (i(vvb) + i(vvq2))
let r2  = v(vbg) / (-i(vvbg))
wrdata res.txt r0 r1a r1b r2
.endc
.end
