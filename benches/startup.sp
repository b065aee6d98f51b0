* numbat-vref startup: whole circuit on a 1 ms supply ramp, reset released at 10 us
.include $ROOT/spice/vref_core.spice
.include $ROOT/spice/vref_ea.spice
.include $ROOT/spice/vref_analog.spice
.include $ROOT/spice/vref_top.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.model vref_sar_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/vref_sar.vvp"]

vdda  vdda_src 0 pwl(0 0 1m {vdd})
rvdda vdda_src vdda 2
.param trst=10u
.include $ROOT/benches/fixture_top.spice

* KLU is a quarter faster on this circuit. Gear integration is needed at
* 125 C, where the trapezoidal rule stopped at the first DEM handovers with a
* timestep error in the npn13G2 model.
.option klu method=gear

.control
set num_threads=1
save v(vref) v(done)
* The extracted npn units carry the kit's default selft=1; at -40 C the
* self-heating node's temperature limit received NaN and the transient
* stopped. rth = 0 runs them as the schematic does (selft=0), since the
* units' self-heating at 1.5 uA is about 0.01 K.
foreach unit 0 1 2 3 4 5 6 7 8
  altermod xtop.xana.xcore.xnpn.xq$unit:npn13g2_nx_vbic rth=0
end
tran 50n 1.05m 0 200n

* A transient that stops early (timestep error) leaves partial vectors.
let t_end = time[length(time) - 1]
if t_end lt 1.049e-3
  echo "error: the transient stopped at $&t_end"
  quit 1
end

* the output is read once the ramp is over and calibration is done
let t_done = -1
meas tran t_done when v(done)=0.5 rise=1
if t_done < 0
  echo "error: done never rose"
  quit 1
end
if t_done > 1m
  echo "error: done at $&t_done, after the end of the ramp"
  quit 1
end
meas tran vfinal avg v(vref) from=1.03m to=1.05m
let vref_mv = vfinal*1000
let t_done_us = t_done*1e6
echo "vref_mv = $&vref_mv"
echo "t_done_us = $&t_done_us"
.endc
.end
