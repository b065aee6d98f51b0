* ============================================================================
* vref_route.spice  Riso, 1 mm route and observation pad
* ============================================================================
* The route and pad are drawn (layout/vref_route.py) and carry no device, so
* their capacitance comes from the extracted netlist alone. The route is
* Metal2, 2 um wide and 1002 um long, over a 6 um Metal1 shield on vss, and
* ends on an octagonal 60 um pad with a TopMetal1 anchoring ring over a
* Metal1 plane on vss.

.subckt vref_route a b vss

* ---- isolation resistor ----
* 2 kohm keeps gm x Riso near 0.17, so the buffer crosses over on the load
* pole. Its zero with the 2.3 pF far end (35 MHz) adds about 4 degrees.
xriso  a     b     vss   rppd w=2u l=15u b=0

.ends vref_route
