* ============================================================================
* vref_buf.spice  Unity-gain output buffer, hv PMOS input
* ============================================================================
* The unity-gain wire from vout to vfb is closed outside the cell, next to
* the cell, so that a stability testbench can break the loop at that wire
* with real devices only inside the cell.

.subckt vref_buf vdda vssa pg vin vout vfb

* ---- tail, 4 x core mirror unit ----
* Four 8u/8u fingers copy the core unit, 16 uA at tt with no extra bias.
xtail  tail  pg    vdda  vdda  sg13_hv_pmos w=32u l=8u  ng=4

* ---- input pair ----
* 384 um2 per side holds the pair near 0.33 mV (1 sigma), and W/L 24 gives
* gm/Id near 10, so the pair's gm outweighs the load's.
* Bulk on the shared source removes body effect and keeps headroom at 2.3 V.
xin    dio   vin   tail  tail  sg13_hv_pmos w=96u l=4u  ng=8
xfb    vout  vfb   tail  tail  sg13_hv_pmos w=96u l=4u  ng=8

* ---- mirror load ----
* Long NMOS in strong inversion halves the load's gm against the pair, so its
* larger Vth spread counts half. Its gds sets most of the gain, and with it
* the systematic offset from the diode sitting above the 0.6 V output.
xdio   dio   dio   vssa  vssa  sg13_hv_nmos w=24u l=16u ng=2
xmir   vout  dio   vssa  vssa  sg13_hv_nmos w=24u l=16u ng=2

* ---- input filter ----
* vin comes from R2 (about 140 kohm) with C_bg in the core. Driven from R2
* alone, the input gate followed the tail at MHz and the phase margin fell to
* 25 degrees, so 2 pF in the cell holds vin down whatever the source.
xcin   vin   vssa  cap_cmim w=36.46u l=36.46u

.ends vref_buf
