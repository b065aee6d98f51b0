* ============================================================================
* vref_route.spice -- Riso, 1 mm route and observation pad
* ============================================================================
* Schematic estimate until the route is drawn and extracted. The route is
* Metal2, 2 um wide and 1000 um long, over a Metal1 shield on vss.
*
* Wire loads (estimated parasitics)
*   resistance   88 mohm/sq x 500 sq                        = 44 ohm
*   area cap     68 aF/um2 x 2 um                           = 136 aF/um
*   fringe cap   eps x 2.80 x (t/h)^0.222, t 0.49, h 0.54 um = 100 aF/um
*   total        0.24 fF/um                                 = 240 fF
* Area cap is CAMET1/2 (target) and t, h are TMET2 and TILD1 from "SG13G2
* Process Specification", sections 2.17 (Parasitic Capacitances) and 2.16
* (Layer Thickness Values); eps follows from CAMET1/2 x TILD1. The fringe term
* is the Sakurai-Tamaru line-over-plane fit, both edges.
*
* Pad
*   27.1 fF, octagonal 60 um pad with anchoring ring over a Metal1 ground
*   plane, "Simulating Bondpads Using the Sonnet EM Simulator" (Knochenhauer,
*   Korndoerfer, Muehlhaus, Ellinger), section 5, Table 3, capacitance at LF.
*
* The wire resistance is plain R elements because it is an estimated
* parasitic. Wire and pad capacitance to vss are cap_cmim sized to the
* estimate (1.5 fF/um2 plus 40 aF/um of edge).

.subckt vref_route a b vss

* ---- isolation resistor ----
* 2 kohm keeps gm x Riso near 0.17, so the buffer crosses over on the load
* pole. Its zero with the 2.3 pF far end (35 MHz) adds about 4 degrees.
xriso  a     n0    vss   rppd w=2u l=15u b=0

* ---- route, 4 x 250 um sections ----
rw1    n0    n1    11
rw2    n1    n2    11
rw3    n2    n3    11
rw4    n3    b     11
* Half section (30 fF) at each end, full section (60 fF) inside
xcw0   n0    vss   cap_cmim w=4.42u l=4.42u
xcw1   n1    vss   cap_cmim w=6.27u l=6.27u
xcw2   n2    vss   cap_cmim w=6.27u l=6.27u
xcw3   n3    vss   cap_cmim w=6.27u l=6.27u
xcw4   b     vss   cap_cmim w=4.42u l=4.42u

* ---- observation pad ----
xcpad  b     vss   cap_cmim w=4.20u l=4.20u

.ends vref_route
