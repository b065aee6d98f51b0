model_npn: VBE of each npn13G2 unit against temperature and current
* =============================================================================
* model_npn.sp  VBE of the nine array units
* =============================================================================
*
* Each unit is diode-connected (collector and base tied, as the DEM switches
* connect it) and fed by its own source, so each VBE holds that unit's own
* area draw. The current steps cover Q1 (1 to 3 uA) and one Q2 unit (1/8 of
* that) at every temperature.

.param i_unit = 1u

xdut n0 n1 n2 n3 n4 n5 n6 n7 n8 n0 n1 n2 n3 n4 n5 n6 n7 n8 0 vref_qarray
i0 0 n0 {i_unit}
i1 0 n1 {i_unit}
i2 0 n2 {i_unit}
i3 0 n3 {i_unit}
i4 0 n4 {i_unit}
i5 0 n5 {i_unit}
i6 0 n6 {i_unit}
i7 0 n7 {i_unit}
i8 0 n8 {i_unit}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(n0) v(n1) v(n2) v(n3) v(n4) v(n5) v(n6) v(n7) v(n8)
foreach level 0.1 0.2 0.4 0.8 1.6 3.2 6.4
  alterparam i_unit = {$level * 1e-6}
  reset
  dc temp -40 125 1
  wrdata npn_$level v(n0) v(n1) v(n2) v(n3) v(n4) v(n5) v(n6) v(n7) v(n8)
end
.endc
.end
