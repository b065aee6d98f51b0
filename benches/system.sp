* numbat-vref system: power-up, calibration and run of the whole circuit
.include $ROOT/spice/vref_core.spice
.include $ROOT/spice/vref_ea.spice
.include $ROOT/spice/vref_analog.spice
.include $ROOT/spice/vref_top.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.model vref_sar_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/vref_sar.vvp"]

vdda  vdda_src 0 pwl(0 0 10u {vdd})
rvdda vdda_src vdda 2
.param trst=2u
.include $ROOT/benches/fixture_top.spice

* KLU is a quarter faster on this circuit. Gear integration is needed at
* 125 C, where the trapezoidal rule stopped at the first DEM handovers with a
* timestep error in the npn13G2 model.
.option klu method=gear

.control
set num_threads=1
save v(vref) v(done) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) i(vdda)
* The extracted npn units carry the kit's default selft=1; at -40 C the
* self-heating node's temperature limit received NaN and the transient
* stopped. rth = 0 runs them as the schematic does (selft=0), since the
* units' self-heating at 1.5 uA is about 0.01 K.
foreach unit 0 1 2 3 4 5 6 7 8
  altermod xtop.xana.xcore.xnpn.xq$unit:npn13g2_nx_vbic rth=0
end
tran 20n 320u 0 100n

* A transient that stops early (timestep error) leaves partial vectors.
let t_end = time[length(time) - 1]
if t_end lt 319.6e-6
  echo "error: the transient stopped at $&t_end"
  quit 1
end

* done must rise early enough to leave 150 us of run. A failed measure keeps
* the old value, so each one starts from -1 and is checked.
let t_done = -1
meas tran t_done when v(done)=0.5 rise=1
if t_done < 0
  echo "error: done never rose"
  quit 1
end
if t_done > 170u
  echo "error: done at $&t_done, too late for a 150 us run window"
  quit 1
end

* final value, settling and current over the last 20 us
meas tran vfinal avg v(vref) from=300u to=320u
let err = abs(v(vref) - vfinal)
let t_out = -1
meas tran t_out when err=6m cross=last
if t_out < 0
  echo "error: no settling crossing found"
  quit 1
end
meas tran iavg avg i(vdda) from=300u to=320u
let vref_mv = vfinal*1000
let t_settle_us = t_out*1e6
let idd_ua = -iavg*1e6
let n = length(time) - 1
let code = (v(code0)[n] gt 0.5) + 2*(v(code1)[n] gt 0.5) + 4*(v(code2)[n] gt 0.5) + 8*(v(code3)[n] gt 0.5) + 16*(v(code4)[n] gt 0.5) + 32*(v(code5)[n] gt 0.5)
let t_done_us = t_done*1e6
echo "vref_mv = $&vref_mv"
echo "t_settle_us = $&t_settle_us"
echo "idd_ua = $&idd_ua"
echo "t_done_us = $&t_done_us"
echo "code = $&code"
.endc
.end
