* =============================================================================
* vref_core.spice  Banba core with rotating npn array
* =============================================================================

.subckt vref_core vdda vssa pg va vb vq2 vbg
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8
+ selb0 selb1 selb2 selb3 selb4 selb5 selb6 selb7 selb8

* ---------------------------------------------------------------------------
* mirror, 4 uA a branch
* ---------------------------------------------------------------------------
* Each ratio error reaches the output through R2 and is never calibrated, so
* each branch is sized for a ratio sigma inside 0.06 %: 2025 um2, about 32
* times the 8u/8u unit of the other pg mirrors at the same W/L and Vsg. At
* 1600 um2 the mismatch run gave 0.066 %. Each branch is one device with no
* inner node: two halves in series left a node that only channel charge
* held while the cascodes were off in power-up, and it fell a volt below
* its own drain and stopped the transient. The gate capacitance, about
* 6.3 pF a branch, adds to C_pg. The cascodes hold the three drains (va,
* vb, vbg) at equal source-drain voltage.
xm1a m1d pg   vdda vdda sg13_hv_pmos w=45u l=45u ng=4  ; 2025 um2, W/L 1
xm2a m2d pg   vdda vdda sg13_hv_pmos w=45u l=45u ng=4  ; 2025 um2, W/L 1
xm3a m3d pg   vdda vdda sg13_hv_pmos w=45u l=45u ng=4  ; 2025 um2, W/L 1
xm1c va  pcas m1d  vdda sg13_hv_pmos w=8u l=2u ng=1
xm2c vb  pcas m2d  vdda sg13_hv_pmos w=8u l=2u ng=1
xm3c vbg pcas m3d  vdda sg13_hv_pmos w=8u l=2u ng=1

* ---------------------------------------------------------------------------
* cascode bias, 1 uA
* ---------------------------------------------------------------------------
* pcas sits one weak-PMOS gate drop below vdda, which leaves the mirror
* devices about 0.5 V of source-drain voltage at every supply.
xmb1 nbias pg    vdda  vdda sg13_hv_pmos w=2u l=8u ng=1
xmb2 nbias nbias vssa  vssa sg13_hv_nmos w=2u l=8u ng=1
xmb3 pcas  nbias vssa  vssa sg13_hv_nmos w=2u l=8u ng=1
xmb4 pcas  pcas  vdda  vdda sg13_hv_pmos w=1u l=20u ng=1

* ---------------------------------------------------------------------------
* resistors and npn units
* ---------------------------------------------------------------------------
xres va vb vq2 vbg vssa vref_rarray
xnpn c0 c1 c2 c3 c4 c5 c6 c7 c8 b0 b1 b2 b3 b4 b5 b6 b7 b8 vssa vref_qarray

* ---------------------------------------------------------------------------
* DEM switches, force and sense apart
* ---------------------------------------------------------------------------
* The collector switch carries the unit current and only moves VCE; the base
* switch carries Ib alone (about 10 nA on Q1), so its drop in VBE stays near
* 10 uV. sel_k = 1 makes unit k Q1 on va; selb_k puts it among the eight on vq2.
xsc0a c0 sel0 va  vssa sg13_hv_nmos w=2u l=0.45u ng=1
xsb0a b0 sel0 va  vssa sg13_hv_nmos w=4u l=0.45u ng=1
xsc0b c0 selb0 vq2 vssa sg13_hv_nmos w=2u l=0.45u ng=1
xsb0b b0 selb0 vq2 vssa sg13_hv_nmos w=4u l=0.45u ng=1
xsc1a c1 sel1 va  vssa sg13_hv_nmos w=2u l=0.45u ng=1
xsb1a b1 sel1 va  vssa sg13_hv_nmos w=4u l=0.45u ng=1
xsc1b c1 selb1 vq2 vssa sg13_hv_nmos w=2u l=0.45u ng=1
xsb1b b1 selb1 vq2 vssa sg13_hv_nmos w=4u l=0.45u ng=1
xsc2a c2 sel2 va  vssa sg13_hv_nmos w=2u l=0.45u ng=1
xsb2a b2 sel2 va  vssa sg13_hv_nmos w=4u l=0.45u ng=1
xsc2b c2 selb2 vq2 vssa sg13_hv_nmos w=2u l=0.45u ng=1
xsb2b b2 selb2 vq2 vssa sg13_hv_nmos w=4u l=0.45u ng=1
xsc3a c3 sel3 va  vssa sg13_hv_nmos w=2u l=0.45u ng=1
xsb3a b3 sel3 va  vssa sg13_hv_nmos w=4u l=0.45u ng=1
xsc3b c3 selb3 vq2 vssa sg13_hv_nmos w=2u l=0.45u ng=1
xsb3b b3 selb3 vq2 vssa sg13_hv_nmos w=4u l=0.45u ng=1
xsc4a c4 sel4 va  vssa sg13_hv_nmos w=2u l=0.45u ng=1
xsb4a b4 sel4 va  vssa sg13_hv_nmos w=4u l=0.45u ng=1
xsc4b c4 selb4 vq2 vssa sg13_hv_nmos w=2u l=0.45u ng=1
xsb4b b4 selb4 vq2 vssa sg13_hv_nmos w=4u l=0.45u ng=1
xsc5a c5 sel5 va  vssa sg13_hv_nmos w=2u l=0.45u ng=1
xsb5a b5 sel5 va  vssa sg13_hv_nmos w=4u l=0.45u ng=1
xsc5b c5 selb5 vq2 vssa sg13_hv_nmos w=2u l=0.45u ng=1
xsb5b b5 selb5 vq2 vssa sg13_hv_nmos w=4u l=0.45u ng=1
xsc6a c6 sel6 va  vssa sg13_hv_nmos w=2u l=0.45u ng=1
xsb6a b6 sel6 va  vssa sg13_hv_nmos w=4u l=0.45u ng=1
xsc6b c6 selb6 vq2 vssa sg13_hv_nmos w=2u l=0.45u ng=1
xsb6b b6 selb6 vq2 vssa sg13_hv_nmos w=4u l=0.45u ng=1
xsc7a c7 sel7 va  vssa sg13_hv_nmos w=2u l=0.45u ng=1
xsb7a b7 sel7 va  vssa sg13_hv_nmos w=4u l=0.45u ng=1
xsc7b c7 selb7 vq2 vssa sg13_hv_nmos w=2u l=0.45u ng=1
xsb7b b7 selb7 vq2 vssa sg13_hv_nmos w=4u l=0.45u ng=1
xsc8a c8 sel8 va  vssa sg13_hv_nmos w=2u l=0.45u ng=1
xsb8a b8 sel8 va  vssa sg13_hv_nmos w=4u l=0.45u ng=1
xsc8b c8 selb8 vq2 vssa sg13_hv_nmos w=2u l=0.45u ng=1
xsb8b b8 selb8 vq2 vssa sg13_hv_nmos w=4u l=0.45u ng=1

* ---------------------------------------------------------------------------
* unit handover
* ---------------------------------------------------------------------------
* While a unit changes sides, both its switch pairs are off for a few ns and
* its collector and base float on their own junction capacitance. No keeper
* is fitted: the always-on NMOS keepers of an earlier cut added internal
* model nodes that rang at every time step and held the transient to ns steps.

* ---------------------------------------------------------------------------
* capacitors
* ---------------------------------------------------------------------------
* C_pg holds the mirrors' source-gate voltage against VDDA ripple; the 19 pF
* of the core mirror's own gates adds to the 8 pF drawn here. C_bg with
* R2 (about 140 kohm) filters the rotation ripple at vbg, outside the loop.
* The rotation repeats every 9 us, so 40 pF (5.6 us) cuts its 111 kHz
* fundamental about four times, to hold a 2 sigma ripple inside +-0.5 mV.
xcpg  pg  vdda cap_cmim w=72u l=72u  ; 8 pF
xcbg1 vbg vssa cap_cmim w=82u l=82u  ; 10 pF of the 40 pF
xcbg2 vbg vssa cap_cmim w=82u l=82u  ; 10 pF of the 40 pF
xcbg3 vbg vssa cap_cmim w=82u l=82u  ; 10 pF of the 40 pF
xcbg4 vbg vssa cap_cmim w=82u l=82u  ; 10 pF of the 40 pF

* ---------------------------------------------------------------------------
* wire loads
* ---------------------------------------------------------------------------
* Estimated until the level is drawn: about 0.1 fF/um for a
* minimum-width Metal1 or Metal2 line over field oxide, area and both fringes
* ("SG13G2 Process Specification", section 2.17, Parasitic Capacitances), on
* line lengths from the floor-plan estimate. They are cap_cmim sized to the
* estimate (1.5 fF/um2).
xwl_pcas   pcas    vssa  cap_cmim w=3.16u l=3.16u  ;  150 um, 15 fF, three cascode gates
xwl_nbias  nbias   vssa  cap_cmim w=1.83u l=1.83u  ;   50 um, 5 fF

.ends vref_core
