core_open: core mirror ratios and buffer offset with the loop opened at pg
* =============================================================================
* core_open.sp  Core mirror ratios and buffer offset at balance
* =============================================================================
*
* The core loop is opened at pg: a source sets the mirrors' source-gate
* voltage and is swept, and the balance point is where va = vb, as the error
* amplifier would hold it. Every branch drain then sits at its own operating
* voltage (Q1 with R1a, R1b with R0 and the Q2 group, R2), so each ratio
* holds the cascodes' finite output resistance at the real drain voltages.
* m2_pct and m3_pct are (I_M2/I_M1 - 1) and (I_M3/I_M1 - 1) in percent;
* buf_mv is the buffer's output against vbg. DEM state 0 (unit 0 as Q1).

.include $ROOT/spice/vref_core.spice

* -----------------------------------------------------------------------------
* Supplies and the opened loop
* -----------------------------------------------------------------------------
vdd   vdda  0  {vdd}
vddl  vddl  0  {vddl}
vsg   vdda  pg 0.9

* -----------------------------------------------------------------------------
* Controls as in run, DEM state 0
* -----------------------------------------------------------------------------
vsel0  sel0  0 {vdd}
vsel1  sel1  0 0
vsel2  sel2  0 0
vsel3  sel3  0 0
vsel4  sel4  0 0
vsel5  sel5  0 0
vsel6  sel6  0 0
vsel7  sel7  0 0
vsel8  sel8  0 0
vselb0 selb0 0 0
vselb1 selb1 0 {vdd}
vselb2 selb2 0 {vdd}
vselb3 selb3 0 {vdd}
vselb4 selb4 0 {vdd}
vselb5 selb5 0 {vdd}
vselb6 selb6 0 {vdd}
vselb7 selb7 0 {vdd}
vselb8 selb8 0 {vdd}
vcal   cal   0 0
vcalb  calb  0 {vdd}
virst  irst  0 0
virstb irstb 0 {vdd}

* -----------------------------------------------------------------------------
* Core, start-up block and buffer
* -----------------------------------------------------------------------------
* The start-up block's qs units draw their base current from vq2 in run; the
* zero-volt source reads it, because it adds to R0's current.
xcore vdda 0 pg va vb vq2 vbg
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8
+ selb0 selb1 selb2 selb3 selb4 selb5 selb6 selb7 selb8 vref_core
vqs   vq2 vq2s 0
xsu   vdda 0 vddl pg va vb vq2s cal calb irst irstb pg_cal ready kick vref_startup
xbuf  vdda 0 pg vbg vout vout vref_buf

.control
set num_threads=1
save v(va) v(vb) v(vbg) v(vout) i(vqs)
+ @n.xcore.xm1c.nsg13_hv_pmos[ids] @n.xcore.xm2c.nsg13_hv_pmos[ids]
+ @n.xcore.xm3c.nsg13_hv_pmos[ids]
dc vsg 1.05 1.45 2m

* balance, va = vb with current in the mirror
let vdiff = v(va) - v(vb)
let i1 = @n.xcore.xm1c.nsg13_hv_pmos[ids]
let i2 = @n.xcore.xm2c.nsg13_hv_pmos[ids]
let i3 = @n.xcore.xm3c.nsg13_hv_pmos[ids]
let vsg_bal = -1
meas dc vsg_bal when vdiff=0 cross=last
if vsg_bal < 0
  echo "core_open: va and vb do not cross in the sweep"
  quit 1
end

* ratios at balance
let ratio2 = i2 / i1
let ratio3 = i3 / i1
* A failed measure keeps its starting value of -1.
let i1_bal = -1
let ratio2_bal = -1
let ratio3_bal = -1
let vbg_bal = -1
let vout_bal = -1
meas dc i1_bal find i1 at=vsg_bal
meas dc ratio2_bal find ratio2 at=vsg_bal
meas dc ratio3_bal find ratio3 at=vsg_bal
meas dc vbg_bal find v(vbg) at=vsg_bal
meas dc vout_bal find v(vout) at=vsg_bal
if i1_bal < 0.5e-6
  echo "core_open: the balance point carries less than 0.5 uA"
  quit 1
end
if ratio2_bal < 0
  echo "core_open: no M2 ratio at the balance point"
  quit 1
end
if ratio3_bal < 0
  echo "core_open: no M3 ratio at the balance point"
  quit 1
end
if vbg_bal < 0
  echo "core_open: no vbg at the balance point"
  quit 1
end
if vout_bal < 0
  echo "core_open: no buffer output at the balance point"
  quit 1
end
let m2_pct = 100 * (ratio2_bal - 1)
let m3_pct = 100 * (ratio3_bal - 1)
let buf_mv = 1000 * (vout_bal - vbg_bal)
let i1_ua = 1e6 * i1_bal
let vbg_mv = 1000 * vbg_bal
echo "m2_pct = $&m2_pct"
echo "m3_pct = $&m3_pct"
echo "buf_mv = $&buf_mv"
echo "i1_ua = $&i1_ua"
echo "vbg_mv = $&vbg_mv"
.endc
.end
