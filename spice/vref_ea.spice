* =============================================================================
* vref_ea.spice    two-stage Miller error amplifier, split compensation
* =============================================================================

.subckt vref_ea vdda vssa va vb pg ea_ref ea_out trimp trimn cal calb irst
+ irstb kick

* -----------------------------------------------------------------------------
* Input switch
* -----------------------------------------------------------------------------
* The inverting input stays on va. The non-inverting gate (inp) takes vb in
* run and va in calibration. NMOS alone passes 0.45 to 0.85 V.
xsw_run  vb  calb  inp  vssa  sg13_hv_nmos w=1u l=0.5u ng=1  ; gate load only
xsw_cal  va  cal   inp  vssa  sg13_hv_nmos w=1u l=0.5u ng=1  ; gate load only

* -----------------------------------------------------------------------------
* Tail and degeneration
* -----------------------------------------------------------------------------
* The tail is one core mirror unit (4 uA). The DAC injects at the degenerated
* sources, so at balance the trim is Rs times the DAC current difference,
* independent of the pair's gm. Rs = 0.25 mV / 21.1 nA (one DAC LSB).
xtail    tail   pg  vdda  vdda  sg13_hv_pmos w=8u l=8u ng=1  ; core unit, 4 uA
xrs_n    tail   trimp  vssa  rppd w=2u l=91.4u b=0             ; 11.85 kohm
xrs_p    tail   trimn  vssa  rppd w=2u l=91.4u b=0             ; 11.85 kohm

* -----------------------------------------------------------------------------
* Input pair
* -----------------------------------------------------------------------------
* Current into trimp (source of the va half) adds to the effective vb - va.
xpair  vdda  va  inp  dn  dp  trimp  trimn  vref_pair

* -----------------------------------------------------------------------------
* First-stage loads and output mirrors
* -----------------------------------------------------------------------------
* Diode loads are eight fingers of the NMOS unit (w=4u l=16u). The output
* branches take one finger each, so the first stage works at 1/8 of the
* pair's gm and the run Miller capacitor stays near 24 pF. Every percent of
* mismatch in these branches is about 1 mV at the input, so the units are
* long (gm/I near 8/V) and large (64 um2).
xld_n    dn    dn    vssa  vssa  sg13_hv_nmos w=32u l=16u ng=8  ; 2.65 uA diode
xld_p    dp    dp    vssa  vssa  sg13_hv_nmos w=32u l=16u ng=8  ; 2.65 uA diode
xcp_p    xbal  dp    vssa  vssa  sg13_hv_nmos w=4u l=16u ng=1   ; 1/8 of dp side
xcp_n    x     dn    vssa  vssa  sg13_hv_nmos w=4u l=16u ng=1   ; 1/8 of dn side

* The PMOS mirror refers node x to vdda. It is kept wide (W/L = 4) so its
* diode sits within 50 mV of x. A long diode here (Vsg near 1 V against
* 0.66 V at x) gives up to 0.9 mV of offset that is not the same in
* calibration and in run.
xmir_d   xbal  xbal  vdda  vdda  sg13_hv_pmos w=16u l=4u ng=1  ; 0.33 uA, 64 um2
xmir_o   x     xbal  vdda  vdda  sg13_hv_pmos w=16u l=4u ng=1  ; pushes into x

* -----------------------------------------------------------------------------
* Second stage
* -----------------------------------------------------------------------------
* The load copies half of both diode loads, so its sum does not depend on
* the differential signal. The common source is eight short units (w=4u
* l=1u, 0.33 uA each), the unit of the balance replicas below.
* In run the load follows pg through the tail, a negative conductance of
* about 3.6/V times its current at pg. The units run near gm/I = 16/V, so gm
* of the common source stays four times larger. Short units also keep the
* capacitance of x small, so x returns from a rail within the reset cycle.
xcs      ea_out  x   vdda  vdda  sg13_hv_pmos w=32u l=1u ng=8    ; 8 units, 2.65 uA
xload_n  ea_out  dn  vssa  vssa  sg13_hv_nmos w=16u l=16u ng=4  ; half of dn load
xload_p  ea_out  dp  vssa  vssa  sg13_hv_nmos w=16u l=16u ng=4  ; half of dp load

* -----------------------------------------------------------------------------
* Compensation
* -----------------------------------------------------------------------------
* gm1 is the first stage's transconductance into x, 3.4 uS at tt.
*   calibration  gm1/Cc = 3.4 uS / 0.30 pF = 1.1e7 /s  (0.25 mV -> 40 mV in 14 us)
*   run          gm1/Cc = 3.4 uS / 24.1 pF = 1.4e5 /s  (1.8e5 /s with the load's
*                self-bias gain), for 2 pi 11 kHz / (gm_M 28 kohm) = 1.7e5 /s
* The 0.30 pF includes about 50 fF of Cgd and switch overlap.
xcc_cal  ea_out  x  cap_cmim w=12.9u l=12.9u                     ; 0.25 pF

* Run capacitor from pg to ccrun. ccrun joins x only in run (cal = 0). In
* calibration it sits on xpre, a replica of the balance level of x, so the
* loop restarts at balance after release.
xcc_run1  pg  ccrun  cap_cmim w=63u l=63u                        ; 6 pF
xcc_run2  pg  ccrun  cap_cmim w=63u l=63u                        ; 6 pF
xcc_run3  pg  ccrun  cap_cmim w=63u l=63u                        ; 6 pF
xcc_run4  pg  ccrun  cap_cmim w=63u l=63u                        ; 6 pF
xsw_cc    ccrun  cal   x     vdda  sg13_hv_pmos w=1u l=0.5u ng=1  ; run only
xsw_pre   ccrun  calb  xpre  vdda  sg13_hv_pmos w=1u l=0.5u ng=1  ; calibration

* -----------------------------------------------------------------------------
* Balance replicas
* -----------------------------------------------------------------------------
* Equal NMOS units on both diode loads feed short PMOS units, so xpre and
* xrst sit at the balance level of x whatever the differential input. The
* mirror diode xbal sinks only 0.33 uA, too little to pull x back from the
* vdda rail within the 1 us reset, so x resets to xrst (1.33 uA). ccrun
* keeps its own replica xpre, because the charge of x would otherwise move
* ccrun and couple into pg through the run capacitor.
xpre_n   xpre  dn    vssa  vssa  sg13_hv_nmos w=4u l=16u ng=1  ; 1/8 of dn side
xpre_p   xpre  dp    vssa  vssa  sg13_hv_nmos w=4u l=16u ng=1  ; 1/8 of dp side
xpre_d   xpre  xpre  vdda  vdda  sg13_hv_pmos w=8u l=1u ng=2   ; two short units
xrst_n   xrst  dn    vssa  vssa  sg13_hv_nmos w=8u l=16u ng=2  ; 2/8 of dn side
xrst_p   xrst  dp    vssa  vssa  sg13_hv_nmos w=8u l=16u ng=2  ; 2/8 of dp side
xrst_d   xrst  xrst  vdda  vdda  sg13_hv_pmos w=16u l=1u ng=4  ; four short units

* -----------------------------------------------------------------------------
* Reset level and comparator reference
* -----------------------------------------------------------------------------
* ea_out resets to eref, a diode copy of the pg level that runs only in
* calibration. A reset onto the core's own bias node dumped the integrated
* charge of ea_out into pg at every bit and collapsed the core current.
* The output stage still pulls eref by up to 0.1 V during the reset, so the
* comparator takes ea_ref, the level held at the end of the reset, rather
* than eref itself; the integration then starts from exactly its reference.
xref_en  ren    calb   vdda   vdda  sg13_hv_pmos w=2u l=0.45u ng=1  ; calibration only
xref_p   rmir   pg     ren    vdda  sg13_hv_pmos w=2u l=8u ng=1     ; 1/4 of a core unit, 1 uA
xref_n1  rmir   rmir   vssa   vssa  sg13_hv_nmos w=2u l=8u ng=1     ; 1:1 mirror, long for a low Vds error
xref_n2  eref   rmir   vssa   vssa  sg13_hv_nmos w=2u l=8u ng=1     ; matches xref_n1
xref_d   eref   eref   vdda   vdda  sg13_hv_pmos w=2u l=8u ng=1     ; pg level at 1 uA
xref_c   eref   vssa   cap_cmim w=12.9u l=12.9u                      ; 0.25 pF
xhold_n  ea_ref irst   eref   vssa  sg13_hv_nmos w=1u l=0.5u ng=1   ; follows eref in reset
xhold_p  ea_ref irstb  eref   vdda  sg13_hv_pmos w=2u l=0.5u ng=1   ; twice the NMOS, charge cancels
xhold_c  ea_ref vssa   cap_cmim w=18.3u l=18.3u                      ; 0.5 pF beside the comparator's 2 pF

* -----------------------------------------------------------------------------
* Output and reset switches
* -----------------------------------------------------------------------------
* Transmission gates because pg runs from 0.95 V (ss_cold) to 2.5 V (ff_hot).
xsw_on   ea_out  calb   pg      vssa  sg13_hv_nmos w=1u l=0.5u ng=1  ; run
xsw_op   ea_out  cal    pg      vdda  sg13_hv_pmos w=2u l=0.5u ng=1  ; run
xrst_on  ea_out  irst   eref    vssa  sg13_hv_nmos w=1u l=0.5u ng=1  ; reset
xrst_op  ea_out  irstb  eref    vdda  sg13_hv_pmos w=2u l=0.5u ng=1  ; reset

* x sits near vdda, so a PMOS alone resets it.
xrst_x   x  irstb  xrst  vdda  sg13_hv_pmos w=1u l=0.5u ng=1        ; reset

* -----------------------------------------------------------------------------
* Start-up in run
* -----------------------------------------------------------------------------
* With no core current the tail is off and x floats, and in run the output
* stage can hold pg at vdda against the kick's sink. While the kick is high
* this follower lifts dp, so the mirror pulls x up and xload_p pulls ea_out
* down. Once the kick falls its gate sits near vssa, below dp.
xkick_dp vdda  kick  dp  vssa  sg13_hv_nmos w=1u l=1u ng=1         ; on only while kick is a threshold above dp

* ---------------------------------------------------------------------------
* wire loads
* ---------------------------------------------------------------------------
* Estimated until the level is drawn: about 0.1 fF/um for a
* minimum-width Metal1 or Metal2 line over field oxide, area and both fringes
* ("SG13G2 Process Specification", section 2.17, Parasitic Capacitances), on
* line lengths from the floor-plan estimate. They are cap_cmim sized to the
* estimate (1.5 fF/um2).
xwl_x      x       vssa  cap_cmim w=1.63u l=1.63u  ;   40 um, 4 fF
xwl_ccrun  ccrun   vssa  cap_cmim w=2.31u l=2.31u  ;   80 um, 8 fF, run capacitor bank
xwl_dn     dn      vssa  cap_cmim w=2.00u l=2.00u  ;   60 um, 6 fF
xwl_dp     dp      vssa  cap_cmim w=2.00u l=2.00u  ;   60 um, 6 fF

.ends vref_ea
