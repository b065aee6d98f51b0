* =============================================================================
* vref_qarray.spice  Nine-unit npn13G2 array with dummy ring
* =============================================================================

* Every unit is a separate Nx = 1 instance, so each draws its own qarea
* mismatch; the DEM switches in vref_core pick one as Q1 and eight as Q2.
* Collectors and bases come out apart so that the switches can sense the base
* without the collector current's drop. Self-heating is off (selft=0): a unit
* dissipates about 1 uW, 11 mK with the kit's thermal resistance, and its
* thermal node stopped whole-circuit transients at the corners with
* "timestep too small".
.subckt vref_qarray c0 c1 c2 c3 c4 c5 c6 c7 c8 b0 b1 b2 b3 b4 b5 b6 b7 b8 vssa

* ---------------------------------------------------------------------------
* units, 3 x 3 centre of a 5 x 5 grid
* ---------------------------------------------------------------------------
xq0 c0 b0 vssa vssa npn13G2 Nx=1 selft=0
xq1 c1 b1 vssa vssa npn13G2 Nx=1 selft=0
xq2 c2 b2 vssa vssa npn13G2 Nx=1 selft=0
xq3 c3 b3 vssa vssa npn13G2 Nx=1 selft=0
xq4 c4 b4 vssa vssa npn13G2 Nx=1 selft=0
xq5 c5 b5 vssa vssa npn13G2 Nx=1 selft=0
xq6 c6 b6 vssa vssa npn13G2 Nx=1 selft=0
xq7 c7 b7 vssa vssa npn13G2 Nx=1 selft=0
xq8 c8 b8 vssa vssa npn13G2 Nx=1 selft=0

* ---------------------------------------------------------------------------
* dummy ring
* ---------------------------------------------------------------------------
* The ring's 16 units are drawn with every terminal on vssa and are left out
* here: LVS drops shorted dummies, and a zero-biased npn13G2 instance stops
* ngspice's DC operating point (singular internal nodes, NaN in the thermal
* node). The extracted netlist keeps them, with the kit's default selft=1 on
* them and on the units.
.ends vref_qarray
