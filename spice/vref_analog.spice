* =============================================================================
* vref_analog.spice  Analog blocks of numbat-vref, wired together
* =============================================================================

* Controls arrive at VDDA levels from the up-shifters; cmp and ready leave at
* VDDL levels. Inner nets keep the names of the block ports (pg, va, vb, vbg,
* ea_out, ea_ref, pg_cal) so that benches can probe them as xtop.xana.NET.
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
xea   vdda vss va vb pg ea_ref ea_out trimp trimn cal calb irst irstb kick vref_ea
xdac  vdda vss pg trimp trimn d0 d1 d2 d3 d4 d5 db0 db1 db2 db3 db4 db5 cal calb
+ vref_dac

* ---------------------------------------------------------------------------
* calibration and start-up
* ---------------------------------------------------------------------------
xcmp  vdda vss vddl ea_out ea_ref strobe cmp vref_cmp
xsu   vdda vss vddl pg va vb vq2 cal calb irst irstb pg_cal ready kick vref_startup

* ---------------------------------------------------------------------------
* output
* ---------------------------------------------------------------------------
xbuf   vdda vss pg vbg vout vout vref_buf
xroute vout vref vss vref_route

* ---------------------------------------------------------------------------
* wire loads
* ---------------------------------------------------------------------------
* Estimated until the level is drawn: about 0.1 fF/um for a
* minimum-width Metal1 or Metal2 line over field oxide, area and both fringes
* ("SG13G2 Process Specification", section 2.17, Parasitic Capacitances), on
* line lengths from the floor-plan estimate. They are cap_cmim sized to the
* estimate (1.5 fF/um2).
xwl_pg     pg      vss   cap_cmim w=5.77u l=5.77u  ;  500 um, 50 fF, mirror row, amplifier tail, DAC, start-up, buffer
xwl_va     va      vss   cap_cmim w=4.08u l=4.08u  ;  250 um, 25 fF, core to array switches, rarray, pair gate
xwl_vb     vb      vss   cap_cmim w=4.08u l=4.08u  ;  250 um, 25 fF, as va
xwl_vbg    vbg     vss   cap_cmim w=3.65u l=3.65u  ;  200 um, 20 fF, M3 cascode, R2 top, C_bg, buffer gate
xwl_eaout  ea_out  vss   cap_cmim w=3.16u l=3.16u  ;  150 um, 15 fF, amplifier to output switches and comparator
xwl_earef  ea_ref  vss   cap_cmim w=2.58u l=2.58u  ;  100 um, 10 fF, amplifier to comparator
xwl_trimp  trimp   vss   cap_cmim w=2.58u l=2.58u  ;  100 um, 10 fF, DAC to the pair's sources
xwl_trimn  trimn   vss   cap_cmim w=2.58u l=2.58u  ;  100 um, 10 fF, as trimp
xwl_pgcal  pg_cal  vss   cap_cmim w=2.58u l=2.58u  ;  100 um, 10 fF, start-up block to the pg switches
xwl_vq2    vq2     vss   cap_cmim w=2.58u l=2.58u  ;  100 um, 10 fF, array switches, R0 and R1b, kick npn bases
xwl_kick   kick    vss   cap_cmim w=2.58u l=2.58u  ;  100 um, 10 fF, start-up block to the amplifier's follower

.ends vref_analog
