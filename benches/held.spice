* =============================================================================
* held.spice  Static control levels for held-code benches
* =============================================================================

* Drives the analog top's VDDA-level controls as the controller holds them:
* a fixed code, one DEM state and the run or calibration mode. Levels follow
* vdda, so supply sweeps keep them at the rails; 1 kohm stands for the
* up-shifters' output resistance. With trel > 0 a transient starts in
* calibration (cal and irst asserted), drops cal at trel and irst 1 us later,
* as the controller's release does. A DC sweep gives time the value of its
* swept variable, so with trel = 0 no level depends on time.
* With rotate = 1 the Q1 role advances one unit every dwell (1 us, as in
* run) from trel + first, through 5 ns edges. With rotate = 0 the voltage of
* ptr picks the Q1 unit.
.subckt vref_held vdda vss cal calb irst irstb strobe
+ d0 d1 d2 d3 d4 d5 db0 db1 db2 db3 db4 db5
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8
+ selb0 selb1 selb2 selb3 selb4 selb5 selb6 selb7 selb8 ptr
+ code=32 mode=0 trel=0 rotate=0 dwell=1u first=3u

* ---------------------------------------------------------------------------
* bit levels
* ---------------------------------------------------------------------------
.param b0 = {code - 2*floor(code/2)}
.param b1 = {floor(code/2) - 2*floor(code/4)}
.param b2 = {floor(code/4) - 2*floor(code/8)}
.param b3 = {floor(code/8) - 2*floor(code/16)}
.param b4 = {floor(code/16) - 2*floor(code/32)}
.param b5 = {floor(code/32) - 2*floor(code/64)}

* ---------------------------------------------------------------------------
* sources
* ---------------------------------------------------------------------------
bcal   ncal   vss v = v(vdda) * ({mode} + (1 - {mode}) * (time < {trel} ? 1 : 0) * ({trel} > 0 ? 1 : 0))
bcalb  ncalb  vss v = v(vdda) - v(ncal)
birst  nirst  vss v = v(vdda) * (time < {trel} + 1u ? 1 : 0) * ({trel} > 0 ? 1 : 0)
birstb nirstb vss v = v(vdda) - v(nirst)
estb   nstb   vss vdda vss 0
rcal   ncal   cal   1k
rcalb  ncalb  calb  1k
rirst  nirst  irst  1k
rirstb nirstb irstb 1k
rstb   nstb   strobe 1k

ed0 nd0 vss vdda vss {b0}
ed1 nd1 vss vdda vss {b1}
ed2 nd2 vss vdda vss {b2}
ed3 nd3 vss vdda vss {b3}
ed4 nd4 vss vdda vss {b4}
ed5 nd5 vss vdda vss {b5}
edb0 ndb0 vss vdda vss {1 - b0}
edb1 ndb1 vss vdda vss {1 - b1}
edb2 ndb2 vss vdda vss {1 - b2}
edb3 ndb3 vss vdda vss {1 - b3}
edb4 ndb4 vss vdda vss {1 - b4}
edb5 ndb5 vss vdda vss {1 - b5}
rd0 nd0 d0 1k
rd1 nd1 d1 1k
rd2 nd2 d2 1k
rd3 nd3 d3 1k
rd4 nd4 d4 1k
rd5 nd5 d5 1k
rdb0 ndb0 db0 1k
rdb1 ndb1 db1 1k
rdb2 ndb2 db2 1k
rdb3 ndb3 db3 1k
rdb4 ndb4 db4 1k
rdb5 ndb5 db5 1k

vp0 np0 vss pulse(1 0 {trel + first} 5n 5n {8*dwell - 1e-8} {9*dwell})
vp1 np1 vss pulse(0 1 {trel + first + 0*dwell} 5n 5n {dwell - 1e-8} {9*dwell})
vp2 np2 vss pulse(0 1 {trel + first + 1*dwell} 5n 5n {dwell - 1e-8} {9*dwell})
vp3 np3 vss pulse(0 1 {trel + first + 2*dwell} 5n 5n {dwell - 1e-8} {9*dwell})
vp4 np4 vss pulse(0 1 {trel + first + 3*dwell} 5n 5n {dwell - 1e-8} {9*dwell})
vp5 np5 vss pulse(0 1 {trel + first + 4*dwell} 5n 5n {dwell - 1e-8} {9*dwell})
vp6 np6 vss pulse(0 1 {trel + first + 5*dwell} 5n 5n {dwell - 1e-8} {9*dwell})
vp7 np7 vss pulse(0 1 {trel + first + 6*dwell} 5n 5n {dwell - 1e-8} {9*dwell})
vp8 np8 vss pulse(0 1 {trel + first + 7*dwell} 5n 5n {dwell - 1e-8} {9*dwell})
bs0 ns0 vss v = v(vdda) * ({rotate} * v(np0) + (1 - {rotate}) * max(0, 1 - min(abs(v(ptr) - 0), abs(v(ptr) - 9))))
bs1 ns1 vss v = v(vdda) * ({rotate} * v(np1) + (1 - {rotate}) * max(0, 1 - min(abs(v(ptr) - 1), abs(v(ptr) - 10))))
bs2 ns2 vss v = v(vdda) * ({rotate} * v(np2) + (1 - {rotate}) * max(0, 1 - min(abs(v(ptr) - 2), abs(v(ptr) - 11))))
bs3 ns3 vss v = v(vdda) * ({rotate} * v(np3) + (1 - {rotate}) * max(0, 1 - min(abs(v(ptr) - 3), abs(v(ptr) - 12))))
bs4 ns4 vss v = v(vdda) * ({rotate} * v(np4) + (1 - {rotate}) * max(0, 1 - min(abs(v(ptr) - 4), abs(v(ptr) - 13))))
bs5 ns5 vss v = v(vdda) * ({rotate} * v(np5) + (1 - {rotate}) * max(0, 1 - min(abs(v(ptr) - 5), abs(v(ptr) - 14))))
bs6 ns6 vss v = v(vdda) * ({rotate} * v(np6) + (1 - {rotate}) * max(0, 1 - min(abs(v(ptr) - 6), abs(v(ptr) - 15))))
bs7 ns7 vss v = v(vdda) * ({rotate} * v(np7) + (1 - {rotate}) * max(0, 1 - min(abs(v(ptr) - 7), abs(v(ptr) - 16))))
bs8 ns8 vss v = v(vdda) * ({rotate} * v(np8) + (1 - {rotate}) * max(0, 1 - min(abs(v(ptr) - 8), abs(v(ptr) - 17))))
bsb0 nsb0 vss v = v(vdda) - v(ns0)
bsb1 nsb1 vss v = v(vdda) - v(ns1)
bsb2 nsb2 vss v = v(vdda) - v(ns2)
bsb3 nsb3 vss v = v(vdda) - v(ns3)
bsb4 nsb4 vss v = v(vdda) - v(ns4)
bsb5 nsb5 vss v = v(vdda) - v(ns5)
bsb6 nsb6 vss v = v(vdda) - v(ns6)
bsb7 nsb7 vss v = v(vdda) - v(ns7)
bsb8 nsb8 vss v = v(vdda) - v(ns8)
rs0 ns0 sel0 1k
rs1 ns1 sel1 1k
rs2 ns2 sel2 1k
rs3 ns3 sel3 1k
rs4 ns4 sel4 1k
rs5 ns5 sel5 1k
rs6 ns6 sel6 1k
rs7 ns7 sel7 1k
rs8 ns8 sel8 1k
rsb0 nsb0 selb0 1k
rsb1 nsb1 selb1 1k
rsb2 nsb2 selb2 1k
rsb3 nsb3 selb3 1k
rsb4 nsb4 selb4 1k
rsb5 nsb5 selb5 1k
rsb6 nsb6 selb6 1k
rsb7 nsb7 selb7 1k
rsb8 nsb8 selb8 1k
.ends vref_held
