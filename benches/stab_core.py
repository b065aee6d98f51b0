#!/usr/bin/env python3
# =============================================================================
# stab_core.py  Core loop gain, Middlebrook probe at pg
# =============================================================================
"""Command bench: loop gain of the amplifier around the core after release.

The loop is broken at pg between the amplifier's output switch (pg_ea) and
everything else on pg (C_pg, the mirror gates, the other blocks). A voltage
and a current injection in turn give Tv and Ti, and
T = (Tv*Ti - 1)/(Tv + Ti + 2). T is positive at DC for negative feedback.
"""

import heldop

CODE = 31

BLOCKS = """xcore vdda 0 pg va vb vq2 vbg
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8
+ selb0 selb1 selb2 selb3 selb4 selb5 selb6 selb7 selb8 vref_core
xea   vdda 0 va vb pg_ea ea_ref ea_out trimp trimn cal calb irst irstb kick vref_ea
xdac  vdda 0 pg trimp trimn d0 d1 d2 d3 d4 d5 db0 db1 db2 db3 db4 db5 vref_dac
xcmp  vdda 0 vddl ea_out ea_ref strobe cmp vref_cmp
xsu   vdda 0 vddl pg va vb vq2 cal calb irst irstb pg_cal ready kick vref_startup
xbuf  vdda 0 pg vbg vout vout vref_buf
xrt   vout vref 0 vref_route
xload vref 0 cap_cmim w=36.3u l=36.3u
.param sv=1 si=0
vprobe pg pg_ea dc 0 ac {sv}
iprobe 0 pg_ea dc 0 ac {si}
"""


def main():
    run_dir, header, netlist = heldop.environment()
    netlist, _ = heldop.idle_netlist(run_dir, netlist)
    nodeset = heldop.settle(run_dir, header, netlist, CODE, BLOCKS)
    deck = f"""* core loop gain at the held code
{heldop.held_circuit(header, netlist, CODE)}
{BLOCKS}
{nodeset}
.control
set num_threads=1
{heldop.OPERATING_POINT}

* voltage injection
ac dec 20 1 100Meg
let va_v = v(pg_ea)
let vb_v = v(pg)
set voltage_plot = "$curplot"

* current injection
alterparam sv=0
alterparam si=1
reset
ac dec 20 1 100Meg
let ib_i = -i(vprobe)
let tv = -{{$voltage_plot}}.va_v/{{$voltage_plot}}.vb_v
let ti = -(ib_i - 1)/ib_i
let t = (tv*ti - 1)/(tv + ti + 2)
let tdb = db(t)
let tph = 180/pi*cph(t)
let fc_hz = -1
let ph_fc = 0
meas ac fc_hz when tdb=0 fall=1
meas ac ph_fc find tph when tdb=0 fall=1
let t0 = real(t[0])
let pm_deg = 180 + ph_fc
let dc_gain_db = db(t[0])

* A loop gain below zero at DC (positive feedback), or one that never
* crosses 0 dB, has no margin to report, so the bench gives no figure.
if t0 < 0
  echo "error: the loop gain is below zero at DC, positive feedback (dc_gain_db = $&dc_gain_db)"
  quit 1
end
if fc_hz < 0
  echo "error: the loop gain does not cross 0 dB (dc_gain_db = $&dc_gain_db)"
  quit 1
end
echo "dc_gain_db = $&dc_gain_db"
echo "fc_hz = $&fc_hz"
echo "pm_deg = $&pm_deg"
.endc
.end
"""
    text = heldop.run(deck, run_dir / "stab_core.sp")
    heldop.figures(text, ["pm_deg", "fc_hz", "dc_gain_db", "vref_op_mv"])


if __name__ == "__main__":
    main()
