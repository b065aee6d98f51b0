* =============================================================================
* vref_startup.spice  Start-up kick, calibration bias and ready flag
* =============================================================================

.subckt vref_startup vdda vssa vddl pg va vb vq2 cal calb irst irstb pg_cal ready

* ---------------------------------------------------------------------------
* core current sense, about 0.14 uA
* ---------------------------------------------------------------------------
* 1/32 of a mirror unit; it sets the ready detector's threshold.
xms1 nsen pg   vdda vdda sg13_hv_pmos w=1u l=32u ng=1
xmsn1 nsen nsen vssa vssa sg13_hv_nmos w=1u l=8u ng=1

* ---------------------------------------------------------------------------
* kick
* ---------------------------------------------------------------------------
* The core has two states besides its operating point: no current at all, and
* a low-current state where both npn sides are off, va = vb = I*R1 and the
* loop has no gain. The kick node is lifted by the mpu chain (about 85 nA)
* and released only by qs, two npn units whose base sits on vq2 (the eight Q2
* units' node), so the kick stays on until Q2 carries about a quarter of its
* current. Self-heating is off, as in the core's units. Their base current
* (about 4 nA) adds to R0's current and moves the
* output by about +0.3 mV, a fixed term. mk sinks up to about 8 uA, so pg
* leaves VDDA within a few us although C_pg and the amplifier's run capacitor
* (about 32 pF together) sit on it in calibration. A 1u/4u kick stopped the
* transient (npn13G2 timestep) at 125 C; 1u/60u was too slow at 125 C.
xmpu1 pu1  vssa  vdda vdda sg13_hv_pmos w=0.45u l=100u ng=1
xmpu2 pu2  vssa  pu1  vdda sg13_hv_pmos w=0.45u l=100u ng=1
xmpu3 pu3  vssa  pu2  vdda sg13_hv_pmos w=0.45u l=100u ng=1
xmpu4 pu4  vssa  pu3  vdda sg13_hv_pmos w=0.45u l=100u ng=1
xmpu5 kick vssa  pu4  vdda sg13_hv_pmos w=0.45u l=100u ng=1
xqs1  kick vq2   vssa vssa npn13G2 Nx=1 selft=0
xqs2  kick vq2   vssa vssa npn13G2 Nx=1 selft=0
xmk   pg   kick  vssa vssa sg13_hv_nmos w=1u l=10u ng=1

* ---------------------------------------------------------------------------
* calibration bias, on while cal or irst is asserted
* ---------------------------------------------------------------------------
* A low-power symmetric OTA closes the core loop on pg_cal while the error
* amplifier is busy with its own offset. Its output mirror sits on vdda,
* because pg must reach VDDA - 1.2 V, above the input pair's source node. Its
* few-mV offset moves the core current by about 1 %, well inside the +-25 %
* allowed at release.
xmten1 ten  calb  vdda vdda sg13_hv_pmos w=2u l=0.45u ng=1
xmten2 ten  irstb vdda vdda sg13_hv_pmos w=2u l=0.45u ng=1
xmtail tail pg    ten  vdda sg13_hv_pmos w=2u l=8u ng=1
xmpa   na   vb    tail vdda sg13_hv_pmos w=4u l=2u ng=1
xmpb   nb   va    tail vdda sg13_hv_pmos w=4u l=2u ng=1
xmna1  na   na    vssa vssa sg13_hv_nmos w=2u l=4u ng=1
xmna2  pg_cal na  vssa vssa sg13_hv_nmos w=2u l=4u ng=1
xmnb1  nb   nb    vssa vssa sg13_hv_nmos w=2u l=4u ng=1
xmnb2  pd   nb    vssa vssa sg13_hv_nmos w=2u l=4u ng=1
xmpd1  pd   pd    vdda vdda sg13_hv_pmos w=2u l=4u ng=1
xmpd2  pg_cal pd  vdda vdda sg13_hv_pmos w=2u l=4u ng=1

* pg_cal to pg, closed while cal or irst is asserted
xsw1 pg_cal cal   pg vssa sg13_hv_nmos w=2u l=0.45u ng=1
xsw2 pg_cal irst  pg vssa sg13_hv_nmos w=2u l=0.45u ng=1
xsw3 pg_cal calb  pg vdda sg13_hv_pmos w=2u l=0.45u ng=1
xsw4 pg_cal irstb pg vdda sg13_hv_pmos w=2u l=0.45u ng=1

* ---------------------------------------------------------------------------
* ready: core current present and headroom for the error amplifier
* ---------------------------------------------------------------------------
* A copy of the amplifier's tail and input device, made 0.3 V hungrier than
* the real pair by its narrow input device, must deliver more than the
* threshold current before ready rises; so ready stays low while VDDA is too
* low for the amplifier, the DAC and the comparator. While the kick is on,
* mrk holds ready low as well.
xmr1  rt  pg   vdda vdda sg13_hv_pmos w=1u l=32u ng=1
xmr2  rz  va   rt   vdda sg13_hv_pmos w=0.45u l=8u ng=1
xmsn3 rz  nsen vssa vssa sg13_hv_nmos w=1u l=16u ng=1
xmrk  rz  kick vssa vssa sg13_hv_nmos w=1u l=1u ng=1

* down-shift to VDDL: the hv inverter takes the VDDA-level node on its gate
xmd1p rzb rz vddl vddl sg13_hv_pmos w=1u l=0.45u ng=1
xmd1n rzb rz vssa vssa sg13_hv_nmos w=1u l=0.45u ng=1
xmd2p ready rzb vddl vddl sg13_lv_pmos w=1u l=0.13u ng=1
xmd2n ready rzb vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1
.ends vref_startup
