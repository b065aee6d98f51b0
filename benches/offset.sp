offset: error amplifier offset before calibration and trim span
* =============================================================================
* offset.sp    error amplifier offset and trim span, run connection
* =============================================================================
*
* vos_mv is the offset at code 32 with the sign of a voltage added to vb - va,
* so it holds the DAC's centring offset and equals va - vb at balance. In
* run the half leg sits on trimp, so that offset is three quarters of a step
* (about +0.375 mV). trim0_mv and trim63_mv are the DAC's input-referred trim at codes 0
* and 63 against the centre between codes 31 and 32.

.include $ROOT/spice/vref_ea.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* -----------------------------------------------------------------------------
* Supplies
* -----------------------------------------------------------------------------
* The transient powers the circuit up from its unpowered operating point. At
* full supply the operating point must settle nine bistable up-shifters and
* the comparator's tail, which only leakage holds while strobe is low, and
* without the 1 pS node shunt it failed at ss_cold.
* VDDA rises in 0.2 us. 2 us ramps stopped with a timestep error on pg near
* VDDA = 0.45 V in 2 of 39 runs, and ramps of 0.05 to 0.5 us passed all 39.
* VDDL is up from the start with the controller's reset outputs, so every
* up-shifter comes up in the state its input asks for.
vdd     vdda  0  pwl(0 0 0.2u {vdd})
vddl    vddl  0  {vddl}

* -----------------------------------------------------------------------------
* Controller outputs on VDDL, 3 ns edges
* -----------------------------------------------------------------------------
* Calibration with reset until 20 us, run from 21 us, strobe low as in run.
* Trim code 32, 31, 0, 63 in 150 us steps.
vcal_a     cal_a     0  pwl(0 {vddl} 20u {vddl} 20.003u 0)
virst_a    irst_a    0  pwl(0 {vddl} 21u {vddl} 21.003u 0)
vstrobe_a  strobe_a  0  0
vd5_a      d5_a      0  pwl(0 {vddl} 160u {vddl} 160.003u 0 460u 0 460.003u {vddl})
vd4_a      d4_a      0  pwl(0 0 160u 0 160.003u {vddl} 310u {vddl} 310.003u 0 460u 0 460.003u {vddl})
vd3_a      d3_a      0  pwl(0 0 160u 0 160.003u {vddl} 310u {vddl} 310.003u 0 460u 0 460.003u {vddl})
vd2_a      d2_a      0  pwl(0 0 160u 0 160.003u {vddl} 310u {vddl} 310.003u 0 460u 0 460.003u {vddl})
vd1_a      d1_a      0  pwl(0 0 160u 0 160.003u {vddl} 310u {vddl} 310.003u 0 460u 0 460.003u {vddl})
vd0_a      d0_a      0  pwl(0 0 160u 0 160.003u {vddl} 310u {vddl} 310.003u 0 460u 0 460.003u {vddl})

* -----------------------------------------------------------------------------
* Bias: diode-connected core unit at 4 uA
* -----------------------------------------------------------------------------
xdiode  pg  pg  vdda  vdda  sg13_hv_pmos w=8u l=8u ng=1
idiode  pg  0   pwl(0 0 2u 0 4u 4u)                         ; once VDDA is up
xcpg    pg  vdda  cap_cmim w=73u l=73u                      ; C_pg, 8 pF

* -----------------------------------------------------------------------------
* Inputs and core emulation
* -----------------------------------------------------------------------------
* Sixteen mirror units on pg feed vb through 28 kohm, the core's
* d(vb - va)/dI. The sixteen units cut the pg shift that the offset itself
* demands to 1/16, so the DAC and tail stay at their 4 uA level. The sink also
* follows the expected trim of each code for the same reason.
* The sink ramps from 6 to 16 us, after pg has come most of the way down to
* its diode level. Ramped with the supply, it pulled vb to -0.78 V through
* the 28 kohm while the sense units were still off, and the run switch, its
* source then below its gate, tied va to vb.
vsrc    vsrc  0  pwl(0 0 2u 0.65)
xrva    vsrc  va  0  rppd w=2u l=216.4u b=0                 ; 28 kohm
xrvb    vsrc  vb  0  rppd w=2u l=216.4u b=0                 ; 28 kohm
xsense  vb  pg  vdda  vdda  sg13_hv_pmos w=128u l=8u ng=16
isink   vb  0  pwl(0 0 6u 0 16u 64.0089u 160u 64.0089u 160.01u 63.9911u
+ 310u 63.9911u 310.01u 63.4375u 460u 63.4375u 460.01u 64.5625u)

* -----------------------------------------------------------------------------
* Device under test
* -----------------------------------------------------------------------------
xea   vdda 0 va vb pg ea_ref ea_out trimp trimn cal calb irst irstb 0 vref_ea
xdac  vdda 0 pg trimp trimn d0 d1 d2 d3 d4 d5 db0 db1 db2 db3 db4 db5 cal calb
+ vref_dac

* -----------------------------------------------------------------------------
* Output buffers and up-shifters, as at the top level
* -----------------------------------------------------------------------------
* Drive and load follow the device under test in the netlist because the
* kit's mismatch draws go by instance order. Placed ahead of it, they gave
* the amplifier other draws for the same seeds (vos_mv sigma 1.57 mV against
* 2.76 mV at tt over the 12 samples).
xbo_d0      code0     d0_a      vddl  0  sg13g2_buf_1
xbo_d1      code1     d1_a      vddl  0  sg13g2_buf_1
xbo_d2      code2     d2_a      vddl  0  sg13g2_buf_1
xbo_d3      code3     d3_a      vddl  0  sg13g2_buf_1
xbo_d4      code4     d4_a      vddl  0  sg13g2_buf_1
xbo_d5      code5     d5_a      vddl  0  sg13g2_buf_1
xbo_cal     cal_l     cal_a     vddl  0  sg13g2_buf_1
xbo_irst    irst_l    irst_a    vddl  0  sg13g2_buf_1
xbo_strobe  strobe_l  strobe_a  vddl  0  sg13g2_buf_1

xls_d0      vdda  vddl  0  code0     d0      db0      vref_lsup
xls_d1      vdda  vddl  0  code1     d1      db1      vref_lsup
xls_d2      vdda  vddl  0  code2     d2      db2      vref_lsup
xls_d3      vdda  vddl  0  code3     d3      db3      vref_lsup
xls_d4      vdda  vddl  0  code4     d4      db4      vref_lsup
xls_d5      vdda  vddl  0  code5     d5      db5      vref_lsup
xls_cal     vdda  vddl  0  cal_l     cal     calb     vref_lsup
xls_irst    vdda  vddl  0  irst_l    irst    irstb    vref_lsup
xls_strobe  vdda  vddl  0  strobe_l  strobe  strobeb  vref_lsup

* -----------------------------------------------------------------------------
* Load: comparator and its input lines
* -----------------------------------------------------------------------------
* With strobe low the comparator tracks ea_out and ea_ref onto its 2 pF
* sampling capacitors. Its output drives the controller's input buffer.
xcmp       vdda  0  vddl  ea_out  ea_ref  strobe  cmp  vref_cmp
xbi_cmp    cmp_buf  cmp  vddl  0  sg13g2_buf_1
xwl_eaout  ea_out  0  cap_cmim w=3.16u l=3.16u            ; 150 um, 15 fF
xwl_earef  ea_ref  0  cap_cmim w=2.58u l=2.58u            ; 100 um, 10 fF

.option method=gear reltol=1e-4

.control
set num_threads=1
save v(vdda) v(va) v(vb) v(pg) v(cal) v(calb) v(irst) v(irstb) v(strobe) v(strobeb)
+ v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(db0) v(db1) v(db2) v(db3) v(db4) v(db5)
* The windows are averages of a settled loop, so a 1 us step limit serves
* and keeps the run near a thousand points. 100 ns gave the same figures.
tran 20n 610u 0 1u

* transient complete
let t_end = time[length(time) - 1]
if t_end < 609.9e-6
  echo "offset: the transient stopped at $&t_end"
  quit 1
end
let vin = v(va) - v(vb)

* control levels
* Every pair of up-shifter outputs must sit on opposite rails in each window,
* and the code read back from them must be the one asked for.
let rails = vecmax(v(vdda))
let vhalf = rails / 2
let codep = (v(d0) gt vhalf) + 2*(v(d1) gt vhalf) + 4*(v(d2) gt vhalf)
+ + 8*(v(d3) gt vhalf) + 16*(v(d4) gt vhalf) + 32*(v(d5) gt vhalf)
let coden = (v(db0) lt vhalf) + 2*(v(db1) lt vhalf) + 4*(v(db2) lt vhalf)
+ + 8*(v(db3) lt vhalf) + 16*(v(db4) lt vhalf) + 32*(v(db5) lt vhalf)
let spread = abs(v(cal) + v(calb) - rails) + abs(v(irst) + v(irstb) - rails)
+ + abs(v(strobe) + v(strobeb) - rails)
+ + abs(v(d0) + v(db0) - rails) + abs(v(d1) + v(db1) - rails)
+ + abs(v(d2) + v(db2) - rails) + abs(v(d3) + v(db3) - rails)
+ + abs(v(d4) + v(db4) - rails) + abs(v(d5) + v(db5) - rails)
let runstate = (v(cal) lt vhalf) * (v(calb) gt vhalf) * (v(irst) lt vhalf)
+ * (v(irstb) gt vhalf) * (v(strobe) lt vhalf)

* sentinels: a failed meas keeps its old value
let c32 = 1e9
let c31 = 1e9
let c0 = 1e9
let c63 = 1e9
let p32 = 1e9
let p63 = 1e9
meas tran c32 avg vin from=140u to=160u
meas tran c31 avg vin from=290u to=310u
meas tran c0  avg vin from=440u to=460u
meas tran c63 avg vin from=590u to=610u
meas tran p32 avg v(pg) from=140u to=160u
meas tran p63 avg v(pg) from=590u to=610u

* settling check over the last window of code 32
let d32 = 1e9
meas tran d32 pp vin from=140u to=160u

* control check over the four windows
let k32 = -1
let k31 = -1
let k0 = -1
let k63 = -1
let kb32 = -1
let kb31 = -1
let kb0 = -1
let kb63 = -1
let run_min = -1
let s32 = 1e9
let s31 = 1e9
let s0 = 1e9
let s63 = 1e9
meas tran k32  avg codep from=140u to=160u
meas tran k31  avg codep from=290u to=310u
meas tran k0   avg codep from=440u to=460u
meas tran k63  avg codep from=590u to=610u
meas tran kb32 avg coden from=140u to=160u
meas tran kb31 avg coden from=290u to=310u
meas tran kb0  avg coden from=440u to=460u
meas tran kb63 avg coden from=590u to=610u
meas tran run_min    min runstate from=25u to=610u
meas tran s32 max spread from=140u to=160u
meas tran s31 max spread from=290u to=310u
meas tran s0  max spread from=440u to=460u
meas tran s63 max spread from=590u to=610u

let code_error = abs(k32 - 32) + abs(k31 - 31) + abs(k0) + abs(k63 - 63)
+ + abs(kb32 - 32) + abs(kb31 - 31) + abs(kb0) + abs(kb63 - 63)

if c32 > 1e8 or c31 > 1e8 or c0 > 1e8 or c63 > 1e8 or d32 > 1e8
  echo "offset: a measure did not run"
  quit 1
end
if code_error > 1e-6 or run_min < 0.5
  echo "offset: the controls did not reach the code or the run state asked for"
  quit 1
end
if s32 > 0.05 or s31 > 0.05 or s0 > 0.05 or s63 > 0.05
  echo "offset: an up-shifter output pair is off its rails"
  quit 1
end
if d32 > 5e-6
  echo "offset: not settled at code 32"
  quit 1
end

let centre = (c31 + c32) / 2
let vos = 1000 * c32
let trim0 = 1000 * (c0 - centre)
let trim63 = 1000 * (c63 - centre)
echo "vos_mv = $&vos"
echo "trim0_mv = $&trim0"
echo "trim63_mv = $&trim63"
.endc

.end
