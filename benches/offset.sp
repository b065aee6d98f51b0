offset: error amplifier offset before calibration and trim span
* =============================================================================
* offset.sp    error amplifier offset and trim span, run connection
* =============================================================================
*
* vos_mv is the offset at code 32 with the sign of a voltage added to vb - va,
* so it holds the DAC's centring half step (+0.25 mV) and equals va - vb at
* balance. trim0_mv and trim63_mv are the DAC's input-referred trim at codes 0
* and 63 against the centre between codes 31 and 32.

.include $ROOT/spice/vref_ea.spice

* -----------------------------------------------------------------------------
* Supply and controls (run connection)
* -----------------------------------------------------------------------------
vdd     vdda  0  {vdd}
vcal    cal   0  pwl(0 {vdd} 5u {vdd} 5.01u 0)
vcalb   calb  0  pwl(0 0 5u 0 5.01u {vdd})
virst   irst  0  pwl(0 {vdd} 6u {vdd} 6.01u 0)
virstb  irstb 0  pwl(0 0 6u 0 6.01u {vdd})

* -----------------------------------------------------------------------------
* Trim code: 32, 31, 0, 63 in 150 us steps
* -----------------------------------------------------------------------------
vd5   d5   0  pwl(0 {vdd} 160u {vdd} 160.01u 0 460u 0 460.01u {vdd})
vdb5  db5  0  pwl(0 0 160u 0 160.01u {vdd} 460u {vdd} 460.01u 0)
vd4   d4   0  pwl(0 0 160u 0 160.01u {vdd} 310u {vdd} 310.01u 0 460u 0 460.01u {vdd})
vdb4  db4  0  pwl(0 {vdd} 160u {vdd} 160.01u 0 310u 0 310.01u {vdd} 460u {vdd} 460.01u 0)
vd3   d3   0  pwl(0 0 160u 0 160.01u {vdd} 310u {vdd} 310.01u 0 460u 0 460.01u {vdd})
vdb3  db3  0  pwl(0 {vdd} 160u {vdd} 160.01u 0 310u 0 310.01u {vdd} 460u {vdd} 460.01u 0)
vd2   d2   0  pwl(0 0 160u 0 160.01u {vdd} 310u {vdd} 310.01u 0 460u 0 460.01u {vdd})
vdb2  db2  0  pwl(0 {vdd} 160u {vdd} 160.01u 0 310u 0 310.01u {vdd} 460u {vdd} 460.01u 0)
vd1   d1   0  pwl(0 0 160u 0 160.01u {vdd} 310u {vdd} 310.01u 0 460u 0 460.01u {vdd})
vdb1  db1  0  pwl(0 {vdd} 160u {vdd} 160.01u 0 310u 0 310.01u {vdd} 460u {vdd} 460.01u 0)
vd0   d0   0  pwl(0 0 160u 0 160.01u {vdd} 310u {vdd} 310.01u 0 460u 0 460.01u {vdd})
vdb0  db0  0  pwl(0 {vdd} 160u {vdd} 160.01u 0 310u 0 310.01u {vdd} 460u {vdd} 460.01u 0)

* -----------------------------------------------------------------------------
* Bias: diode-connected core unit at 4 uA
* -----------------------------------------------------------------------------
xdiode  pg  pg  vdda  vdda  sg13_hv_pmos w=8u l=8u ng=1
idiode  pg  0   4u
xcpg    pg  vdda  cap_cmim w=73u l=73u                      ; C_pg, 8 pF

* -----------------------------------------------------------------------------
* Inputs and core emulation
* -----------------------------------------------------------------------------
* Sixteen mirror units on pg feed vb through 28 kohm, the core's
* d(vb - va)/dI. The sixteen units cut the pg shift that the offset itself
* demands to 1/16, so the DAC and tail stay at their 4 uA level. The sink also
* follows the expected trim of each code for the same reason.
vsrc    vsrc  0  0.65
xrva    vsrc  va  0  rppd w=2u l=216.4u b=0                 ; 28 kohm
xrvb    vsrc  vb  0  rppd w=2u l=216.4u b=0                 ; 28 kohm
xsense  vb  pg  vdda  vdda  sg13_hv_pmos w=128u l=8u ng=16
isink   vb  0  pwl(0 64.0089u 160u 64.0089u 160.01u 63.9911u 310u 63.9911u
+ 310.01u 63.4375u 460u 63.4375u 460.01u 64.5625u)

* -----------------------------------------------------------------------------
* Device under test
* -----------------------------------------------------------------------------
ccmp    ea_out  0  50f
xea   vdda 0 va vb pg ea_ref ea_out trimp trimn cal calb irst irstb vref_ea
xdac  vdda 0 pg trimp trimn d0 d1 d2 d3 d4 d5 db0 db1 db2 db3 db4 db5 vref_dac

.option method=gear reltol=1e-4

.control
set num_threads=1
save v(va) v(vb) v(pg)
tran 20n 610u 0 100n
let vin = v(va) - v(vb)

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

if c32 > 1e8 or c31 > 1e8 or c0 > 1e8 or c63 > 1e8 or d32 > 1e8
  echo "offset: a measure did not run"
else
  if d32 > 5e-6
    echo "offset: not settled at code 32"
  else
    let centre = (c31 + c32) / 2
    let vos = 1000 * c32
    let trim0 = 1000 * (c0 - centre)
    let trim63 = 1000 * (c63 - centre)
    echo "vos_mv = $&vos"
    echo "trim0_mv = $&trim0"
    echo "trim63_mv = $&trim63"
  end
end
.endc

.end
