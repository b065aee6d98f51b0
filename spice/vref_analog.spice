* =============================================================================
* vref_analog.spice  Analog blocks of numbat-vref, wired together
* =============================================================================

* Controls arrive at VDDA levels from the up-shifters; cmp and ready leave at
* VDDL levels. Inner nets keep the names of the block ports (pg, va, vb, vbg,
* ea_out, pg_cal) so that benches can probe them as xtop.xana.NET.
.subckt vref_analog vdda vddl vss vref ready cmp strobe cal calb irst irstb
+ d0 d1 d2 d3 d4 d5 db0 db1 db2 db3 db4 db5
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8
+ selb0 selb1 selb2 selb3 selb4 selb5 selb6 selb7 selb8

* ---------------------------------------------------------------------------
* core and error amplifier
* ---------------------------------------------------------------------------
xcore vdda vss pg va vb vq2 vbg
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8
+ selb0 selb1 selb2 selb3 selb4 selb5 selb6 selb7 selb8 vref_core
xea   vdda vss va vb pg pg_cal ea_out trimp trimn cal calb irst irstb vref_ea
xdac  vdda vss pg trimp trimn d0 d1 d2 d3 d4 d5 db0 db1 db2 db3 db4 db5 vref_dac

* ---------------------------------------------------------------------------
* calibration and start-up
* ---------------------------------------------------------------------------
xcmp  vdda vss vddl ea_out pg_cal strobe cmp vref_cmp
xsu   vdda vss vddl pg va vb vq2 cal calb irst irstb pg_cal ready vref_startup

* ---------------------------------------------------------------------------
* output
* ---------------------------------------------------------------------------
xbuf   vdda vss pg vbg vout vout vref_buf
xroute vout vref vss vref_route
.ends vref_analog
