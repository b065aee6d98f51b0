Two-port Y parameters of vref_route, port a to port b
* ============================================================================
* route_y.sp  Y parameters and pad capacitance, 1 kHz to 10 GHz
* ============================================================================
* Pad capacitance of the reference: "Simulating Bondpads Using the Sonnet EM
* Simulator" (Knochenhauer, Korndoerfer, Muehlhaus, Ellinger), equation (1)
* of section 2.C for C(f), Tables 2 and 3 for the octagonal 60 um pad.

* ---- port a driven, port b shorted ----
va1    a1    0     dc 0 ac 1
vb1    b1    0     dc 0 ac 0
xfwd   a1    b1    0     vref_route

* ---- port b driven, port a shorted ----
va2    a2    0     dc 0 ac 0
vb2    b2    0     dc 0 ac 1
xrev   a2    b2    0     vref_route

* ---- pad one-port, port a open ----
vpad   b3    0     dc 0 ac 1
xpad   a3    b3    0     vref_route

.control
set num_threads=1
save i(va1) i(vb1) i(va2) i(vb2) i(vpad)
ac dec 20 1k 10g

* ---- port currents, positive into the route ----
let y11 = -i(va1)
let y21 = -i(vb1)
let y12 = -i(va2)
let y22 = -i(vb2)
let ypad = -i(vpad)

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

* ---- C(f) at the pad, equation (1) on the one-port's Y11 ----
let c_pad = -1/(2*pi*real(frequency)*imag(1/ypad))
let c_pad_ff = c_pad*1e15
wrdata route_c.txt c_pad_ff
let c_pad_1k_ff = c_pad_ff[0]
meas ac c_pad_100meg_ff find c_pad_ff at=100meg
let c_pad_10g_ff = c_pad_ff[length(c_pad_ff) - 1]
echo "c_pad_1k_ff = $&c_pad_1k_ff"
echo "c_pad_10g_ff = $&c_pad_10g_ff"

* ---- reference pad alone, for comparison ----
* The pad node also carries the route, about 0.25 fF/um over its shield.
echo "reference, Table 2: 60 um octagon, TopMetal1 ring, 27.2 fF at 0.1 GHz"
echo "reference, Table 3: 60 um pad over Metal1, 27.1 fF at LF, 27.2 fF at 40 GHz, 27.5 fF at 60 GHz"
.endc

.end
