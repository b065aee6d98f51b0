* =============================================================================
* vref_dac.spice    6-bit trim DAC, MOS ladder steered to the pair
* =============================================================================

.subckt vref_dac vdda vssa pg trimp trimn d0 d1 d2 d3 d4 d5 db0 db1 db2 db3
+ db4 db5 cal calb

* -----------------------------------------------------------------------------
* Ladder feed
* -----------------------------------------------------------------------------
* Every ladder device is the core mirror unit (w=8u l=8u, gate on pg), so the
* division holds over temperature and the total tracks the core current. Two
* feed units and the ladder's own unit resistance make three units in series
* (1.33 uA at tt, LSB = total/64 = 20.8 nA).
xfeed1  feed1  pg  vdda   vdda  sg13_hv_pmos w=8u l=8u ng=1  ; 1 of 3 in series
xfeed2  node5  pg  feed1  vdda  sg13_hv_pmos w=8u l=8u ng=1  ; 2 of 3 in series

* -----------------------------------------------------------------------------
* R-2R ladder
* -----------------------------------------------------------------------------
* Node k carries the leg of bit k. Legs are two units in series (2R), the
* series links one unit (R). All bulks on vdda, as the division needs.
xleg5a  leg5m  pg  node5  vdda  sg13_hv_pmos w=8u l=8u ng=1  ; bit 5, I/2
xleg5b  leg5   pg  leg5m  vdda  sg13_hv_pmos w=8u l=8u ng=1
xlink4  node4  pg  node5  vdda  sg13_hv_pmos w=8u l=8u ng=1  ; R link
xleg4a  leg4m  pg  node4  vdda  sg13_hv_pmos w=8u l=8u ng=1  ; bit 4, I/4
xleg4b  leg4   pg  leg4m  vdda  sg13_hv_pmos w=8u l=8u ng=1
xlink3  node3  pg  node4  vdda  sg13_hv_pmos w=8u l=8u ng=1  ; R link
xleg3a  leg3m  pg  node3  vdda  sg13_hv_pmos w=8u l=8u ng=1  ; bit 3, I/8
xleg3b  leg3   pg  leg3m  vdda  sg13_hv_pmos w=8u l=8u ng=1
xlink2  node2  pg  node3  vdda  sg13_hv_pmos w=8u l=8u ng=1  ; R link
xleg2a  leg2m  pg  node2  vdda  sg13_hv_pmos w=8u l=8u ng=1  ; bit 2, I/16
xleg2b  leg2   pg  leg2m  vdda  sg13_hv_pmos w=8u l=8u ng=1
xlink1  node1  pg  node2  vdda  sg13_hv_pmos w=8u l=8u ng=1  ; R link
xleg1a  leg1m  pg  node1  vdda  sg13_hv_pmos w=8u l=8u ng=1  ; bit 1, I/32
xleg1b  leg1   pg  leg1m  vdda  sg13_hv_pmos w=8u l=8u ng=1
xlink0  node0  pg  node1  vdda  sg13_hv_pmos w=8u l=8u ng=1  ; R link
xleg0a  leg0m  pg  node0  vdda  sg13_hv_pmos w=8u l=8u ng=1  ; bit 0, I/64
xleg0b  leg0   pg  leg0m  vdda  sg13_hv_pmos w=8u l=8u ng=1

* The last I/64 splits once more. The half leg (I/128) sits on trimn during
* the search and on trimp from release, so the run trim is that of the found
* code plus half a step. The search keeps the highest code left on the cmp = 0
* side, and the half step centres the residue to within half a step either way.
xlinkh  nodeh  pg  node0  vdda  sg13_hv_pmos w=8u l=8u ng=1  ; R link
xlegha  leghm  pg  nodeh  vdda  sg13_hv_pmos w=8u l=8u ng=1  ; half leg, I/128
xleghb  legh   pg  leghm  vdda  sg13_hv_pmos w=8u l=8u ng=1  ; second unit of the 2R leg

* Termination leg takes the last I/128 to vssa, so the steered total is 63.5
* LSB.
xterma  termm  pg  nodeh  vdda  sg13_hv_pmos w=8u l=8u ng=1  ; 2R termination
xtermb  vssa   pg  termm  vdda  sg13_hv_pmos w=8u l=8u ng=1

* -----------------------------------------------------------------------------
* Steering switches
* -----------------------------------------------------------------------------
* dK = 1 sends bit K to trimp, dK = 0 to trimn. The legs stay saturated, so
* switch drops do not enter the division.
xsp5  trimp  db5  leg5  vdda  sg13_hv_pmos w=1u l=0.5u ng=1  ; small, low leak
xsn5  trimn  d5   leg5  vdda  sg13_hv_pmos w=1u l=0.5u ng=1
xsp4  trimp  db4  leg4  vdda  sg13_hv_pmos w=1u l=0.5u ng=1
xsn4  trimn  d4   leg4  vdda  sg13_hv_pmos w=1u l=0.5u ng=1
xsp3  trimp  db3  leg3  vdda  sg13_hv_pmos w=1u l=0.5u ng=1
xsn3  trimn  d3   leg3  vdda  sg13_hv_pmos w=1u l=0.5u ng=1
xsp2  trimp  db2  leg2  vdda  sg13_hv_pmos w=1u l=0.5u ng=1
xsn2  trimn  d2   leg2  vdda  sg13_hv_pmos w=1u l=0.5u ng=1
xsp1  trimp  db1  leg1  vdda  sg13_hv_pmos w=1u l=0.5u ng=1
xsn1  trimn  d1   leg1  vdda  sg13_hv_pmos w=1u l=0.5u ng=1
xsp0  trimp  db0  leg0  vdda  sg13_hv_pmos w=1u l=0.5u ng=1
xsn0  trimn  d0   leg0  vdda  sg13_hv_pmos w=1u l=0.5u ng=1

* half leg, on trimn while cal is high
xsph  trimp  cal   legh  vdda  sg13_hv_pmos w=1u l=0.5u ng=1  ; run
xsnh  trimn  calb  legh  vdda  sg13_hv_pmos w=1u l=0.5u ng=1  ; search

* ---------------------------------------------------------------------------
* wire loads
* ---------------------------------------------------------------------------
* Estimated until the level is drawn: about 0.1 fF/um for a minimum-width
* Metal1 or Metal2 line over field oxide, area and both fringes ("SG13G2
* Process Specification", section 2.17, Parasitic Capacitances), as cap_cmim
* sized to the estimate (1.5 fF/um2). Each ladder node joins two or three
* 8u/8u units, about 30 um of line (3 fF).
xwl_feed1  feed1  vssa cap_cmim w=1.41u l=1.41u
xwl_node0  node0  vssa cap_cmim w=1.41u l=1.41u
xwl_node1  node1  vssa cap_cmim w=1.41u l=1.41u
xwl_node2  node2  vssa cap_cmim w=1.41u l=1.41u
xwl_node3  node3  vssa cap_cmim w=1.41u l=1.41u
xwl_node4  node4  vssa cap_cmim w=1.41u l=1.41u
xwl_node5  node5  vssa cap_cmim w=1.41u l=1.41u
xwl_nodeh  nodeh  vssa cap_cmim w=1.41u l=1.41u

.ends vref_dac
