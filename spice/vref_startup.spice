* =============================================================================
* vref_startup.spice  Start-up kick, calibration bias and ready flag
* =============================================================================

.subckt vref_startup vdda vssa vddl pg va vb vq2 cal calb irst irstb pg_cal ready kick

* ---------------------------------------------------------------------------
* core current sense, about 0.14 uA
* ---------------------------------------------------------------------------
* 1/32 of a mirror unit; it sets the ready detector's threshold.
xms1a nss  pg   vdda vdda sg13_hv_pmos w=1u l=16u ng=1  ; two in series act as 1u/32u
xms1b nsen pg   nss  vdda sg13_hv_pmos w=1u l=16u ng=1  ; 1/32 of a mirror unit
xmsn1 nsen nsen vssa vssa sg13_hv_nmos w=1u l=8u ng=1

* ---------------------------------------------------------------------------
* kick
* ---------------------------------------------------------------------------
* The core has two states besides its operating point: no current at all, and
* a low-current state where both npn sides are off, va = vb = I*R1 and the
* loop has no gain. rpu lifts the kick node and only qs release it: four npn
* units whose base sits on vq2 (the eight Q2 units' node), so the kick stays
* on until Q2 itself conducts. Two qs units left the kick on at -40 C.
*
* The pull-up is a resistor, so the kick node follows VDDA from the start of
* the ramp. A series stack of long hv PMOS with their gates on vssa was deep
* in subthreshold at VDDA near 1 V and -40 C, its inner nodes were set by
* leakage alone and jumped between time steps, and the ff_hot power-up
* stopped there. rpu carries about 350 nA into the saturated qs at 3.3 V and
* 27 C, as the stack did, and 160 to 610 nA over the corners. Its TC of
* -2300 ppm/K raises the current at 125 C, where Q2 and so qs carry more.
* On a fast ramp the kick lags VDDA, by about 1.4 us at ff_hot and -40 C.
*
* Self-heating is off on qs, as in the core's units. Their base current
* (about 5 nA at 27 C) adds to R0's current and moves the output by about
* +0.35 mV, a fixed term. mk sinks up to about 8 uA, so pg leaves VDDA within
* a few us although C_pg and the amplifier's run capacitor (about 32 pF
* together) sit on it in calibration. A 1u/4u kick stopped the transient
* (npn13G2 timestep) at 125 C; 1u/60u was too slow at 125 C.
xrpu  vdda kick  vssa rhigh w=0.5u l=94u b=29  ; minimum width, 30 legs, 9.3 Mohm: 350 nA at 3.3 V
xqs1  kick vq2   vssa vssa npn13G2 Nx=1 selft=0  ; 1 of 4, sinks the pull-up once Q2 runs
xqs2  kick vq2   vssa vssa npn13G2 Nx=1 selft=0  ; 2 of 4, sinks the pull-up once Q2 runs
xqs3  kick vq2   vssa vssa npn13G2 Nx=1 selft=0  ; 3 of 4, sinks the pull-up once Q2 runs
xqs4  kick vq2   vssa vssa npn13G2 Nx=1 selft=0  ; 4 of 4, sinks the pull-up once Q2 runs
xmk   pg   kick  vssa vssa sg13_hv_nmos w=1u l=10u ng=1

* ---------------------------------------------------------------------------
* calibration bias, on while cal or irst is asserted
* ---------------------------------------------------------------------------
* A symmetric OTA closes the core loop on pg_cal while the error amplifier
* is busy with its own offset. Its output mirror sits on vdda, because pg
* must reach VDDA - 1.2 V, above the input pair's source node. Its few-mV
* offset moves the core current by about 1 %, well inside the +-25 % allowed
* at release. The tail is one core unit (4 uA): pg carries about 40 pF in
* calibration (mirror gates, C_pg, the run capacitor), and a 1 uA tail took
* about 90 us to settle it at 125 C, after the first bits had started.
xmten1 ten  calb  vdda vdda sg13_hv_pmos w=8u l=0.45u ng=1       ; enable
xmten2 ten  irstb vdda vdda sg13_hv_pmos w=8u l=0.45u ng=1       ; enable
xmtail tail pg    ten  vdda sg13_hv_pmos w=8u l=8u ng=1          ; core unit, 4 uA
xmpa   na   vb    tail vdda sg13_hv_pmos w=16u l=2u ng=2         ; near weak inversion
xmpb   nb   va    tail vdda sg13_hv_pmos w=16u l=2u ng=2         ; matches xmpa
xmna1  na   na    vssa vssa sg13_hv_nmos w=8u l=4u ng=1          ; 2 uA diode
xmna2  pg_cal na  vssa vssa sg13_hv_nmos w=8u l=4u ng=1          ; sinks from pg_cal
xmnb1  nb   nb    vssa vssa sg13_hv_nmos w=8u l=4u ng=1          ; 2 uA diode
xmnb2  pd   nb    vssa vssa sg13_hv_nmos w=8u l=4u ng=1          ; to the vdda mirror
xmpd1  pd   pd    vdda vdda sg13_hv_pmos w=8u l=4u ng=1          ; vdda mirror
xmpd2  pg_cal pd  vdda vdda sg13_hv_pmos w=8u l=4u ng=1          ; sources into pg_cal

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
xmr1a rts pg   vdda vdda sg13_hv_pmos w=1u l=16u ng=1  ; equal to xms1a and xms1b
xmr1b rt  pg   rts  vdda sg13_hv_pmos w=1u l=16u ng=1  ; copy of the amplifier's tail
xmr2  rz  va   rt   vdda sg13_hv_pmos w=0.45u l=8u ng=1
xmsn3 rz  nsen vssa vssa sg13_hv_nmos w=1u l=16u ng=1
xmrk  rz  kick vssa vssa sg13_hv_nmos w=1u l=1u ng=1

* down-shift to VDDL: the hv inverter takes the VDDA-level node on its gate
xmd1p rzb rz vddl vddl sg13_hv_pmos w=1u l=0.45u ng=1
xmd1n rzb rz vssa vssa sg13_hv_nmos w=1u l=0.45u ng=1
xmd2p ready rzb vddl vddl sg13_lv_pmos w=1u l=0.13u ng=1
xmd2n ready rzb vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1

* ---------------------------------------------------------------------------
* wire loads
* ---------------------------------------------------------------------------
* Estimated until the level is drawn: about 0.1 fF/um for a
* minimum-width Metal1 or Metal2 line over field oxide, area and both fringes
* ("SG13G2 Process Specification", section 2.17, Parasitic Capacitances), on
* line lengths from the floor-plan estimate. They are cap_cmim sized to the
* estimate (1.5 fF/um2).
xwl_kick   kick    vssa  cap_cmim w=1.63u l=1.63u  ;   40 um, 4 fF
xwl_rz     rz      vssa  cap_cmim w=1.41u l=1.41u  ;   30 um, 3 fF

.ends vref_startup
