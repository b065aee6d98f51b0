route_y -- two-port Y parameters of vref_route, port a to port b
* ============================================================================
* route_y.sp -- Y parameters of vref_route, 1 kHz to 1 GHz
* ============================================================================

* ---- port a driven, port b shorted ----
va1    a1    0     dc 0 ac 1
vb1    b1    0     dc 0 ac 0
xfwd   a1    b1    0     vref_route

* ---- port b driven, port a shorted ----
va2    a2    0     dc 0 ac 0
vb2    b2    0     dc 0 ac 1
xrev   a2    b2    0     vref_route

.control
set num_threads=1
save i(va1) i(vb1) i(va2) i(vb2)
ac dec 20 1k 1g

* ---- port currents, positive into the route ----
let y11 = -i(va1)
let y21 = -i(vb1)
let y12 = -i(va2)
let y22 = -i(vb2)

* ---- Y file for numbat_vref.pi ----
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata route_y.txt y11 y12 y21 y22

* ---- series R and total C at 1 kHz ----
* Index 0 is the first point (1 kHz); a missing vector stops the run.
let w0 = 2*pi*real(frequency[0])
let r_ab = 1/real(-y12[0])
let c_tot = imag(y11[0] + y12[0] + y21[0] + y22[0])/w0
let r_ab_ohm = r_ab
let c_total_ff = c_tot*1e15
echo "r_ab_ohm = $&r_ab_ohm"
echo "c_total_ff = $&c_total_ff"
.endc

.end
