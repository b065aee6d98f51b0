* ============================================================================
* vref_cmp.spice    StrongARM comparator with SR latch and down-shifter
* ============================================================================

.subckt vref_cmp vdda vssa vddl inp inn strobe cmp

* strobe phases
* The tail turns on three gate delays after the input switches open, so the
* kickback lands only on the sampling capacitors.
xm1  sb   strobe vssa vssa sg13_hv_nmos w=0.6u l=0.45u ng=1  $ opens the nmos switches one delay in
xm2  sb   strobe vdda vdda sg13_hv_pmos w=1.2u l=0.4u  ng=1  $ mobility ratio
xm3  sd1  sb     vssa vssa sg13_hv_nmos w=0.6u l=0.45u ng=1  $ delay stage
xm4  sd1  sb     vdda vdda sg13_hv_pmos w=1.2u l=0.4u  ng=1  $ mobility ratio
xm5  sd2  sd1    vssa vssa sg13_hv_nmos w=0.6u l=0.45u ng=1  $ delay stage
xm6  sd2  sd1    vdda vdda sg13_hv_pmos w=1.2u l=0.4u  ng=1  $ mobility ratio
xm7  ev   sd2    vssa vssa sg13_hv_nmos w=2u   l=0.45u ng=1  $ drives the tail and four precharge gates
xm8  ev   sd2    vdda vdda sg13_hv_pmos w=4u   l=0.4u  ng=1  $ mobility ratio

* input sampling
* The inputs are tracked while strobe is low and held on equal capacitors
* during evaluation, so an unequal source impedance on inp and inn cannot turn
* the common-mode kickback of the pair into a differential error. In run the
* tracked input is pg, so the capacitors return to vdda: returned to vssa
* they held pg 3.4 % away from VDDA at 100 kHz and set the supply rejection.
xm9  inp  sb     sp   vssa sg13_hv_nmos w=0.3u l=0.45u ng=1  $ minimum, little charge injection
xm10 inp  strobe sp   vdda sg13_hv_pmos w=0.3u l=0.4u  ng=1  $ conducts near vdda at ff_hot
xm11 inn  sb     sn   vssa sg13_hv_nmos w=0.3u l=0.45u ng=1  $ matches xm9
xm12 inn  strobe sn   vdda sg13_hv_pmos w=0.3u l=0.4u  ng=1  $ matches xm10
xcsp sp   vdda   cap_cmim w=36u l=36u                      $ 2 pF to vdda, so pg tracks vdda in run
xcsn sn   vdda   cap_cmim w=36u l=36u                      $ matches xcsp

* input pair and tail
* The inputs sit near pg, 1.0 V above vssa at ss_cold, so the pair is NMOS.
* A 0.3u/10u tail took 275 ns to decide 2 mV at ss, -40 C and VDDA = 1.9 V,
* and the start-up run at ss_cold and -40 C stopped in such a slow decision
* at VDDA = 2.16 V (design notes 53 and 54). This tail decides 2 mV in 40 ns
* at 1.9 V and in 5 ns at 2.3 V.
xm13 tail ev     vssa vssa sg13_hv_nmos w=2u   l=1u   ng=1  $ decides and clears dp and dn within a few ns
xm14 dp   sp     tail vssa sg13_hv_nmos w=20u l=2u    ng=4  $ 40 um2 each, offset 1.6 mV sigma for the pair
xm15 dn   sn     tail vssa sg13_hv_nmos w=20u l=2u    ng=4  $ matches xm14

* regenerative latch
xm16 on   op     dp   vssa sg13_hv_nmos w=8u  l=1u    ng=2  $ 8 um2, divided by the pair gain at the input
xm17 op   on     dn   vssa sg13_hv_nmos w=8u  l=1u    ng=2  $ matches xm16
xm18 on   op     vdda vdda sg13_hv_pmos w=4u  l=1u    ng=1  $ 4 um2, acts only late in regeneration
xm19 op   on     vdda vdda sg13_hv_pmos w=4u  l=1u    ng=1  $ matches xm18

* precharge while ev is low
xm20 on   ev     vdda vdda sg13_hv_pmos w=1u  l=0.4u  ng=1  $ resets in well under 1 us
xm21 op   ev     vdda vdda sg13_hv_pmos w=1u  l=0.4u  ng=1  $ matches xm20
xm22 dp   ev     vdda vdda sg13_hv_pmos w=1u  l=0.4u  ng=1  $ clears the last decision from dp
xm23 dn   ev     vdda vdda sg13_hv_pmos w=1u  l=0.4u  ng=1  $ matches xm22

* SR latch, holds the decision through precharge
* Equal inverters isolate op and on from the latch, whose gate loads follow
* its state and would otherwise favour the previous decision.
xm24 set  on     vssa vssa sg13_hv_nmos w=0.6u l=0.45u ng=1  $ small equal load on on
xm25 set  on     vdda vdda sg13_hv_pmos w=1u   l=0.4u  ng=1  $ mobility ratio
xm26 rst  op     vssa vssa sg13_hv_nmos w=0.6u l=0.45u ng=1  $ matches xm24
xm27 rst  op     vdda vdda sg13_hv_pmos w=1u   l=0.4u  ng=1  $ matches xm25
xm28 q    rst    vssa vssa sg13_hv_nmos w=0.6u l=0.45u ng=1  $ nor, parallel pull-downs
xm29 q    qb     vssa vssa sg13_hv_nmos w=0.6u l=0.45u ng=1  $ nor, parallel pull-downs
xm30 q    qb     s1   vdda sg13_hv_pmos w=2u   l=0.4u  ng=1  $ series pull-ups, twice as wide
xm31 s1   rst    vdda vdda sg13_hv_pmos w=2u   l=0.4u  ng=1  $ series pull-ups, twice as wide
xm32 qb   set    vssa vssa sg13_hv_nmos w=0.6u l=0.45u ng=1  $ mirror of xm28
xm33 qb   q      vssa vssa sg13_hv_nmos w=0.6u l=0.45u ng=1  $ mirror of xm29
xm34 qb   q      s2   vdda sg13_hv_pmos w=2u   l=0.4u  ng=1  $ mirror of xm30
xm35 s2   set    vdda vdda sg13_hv_pmos w=2u   l=0.4u  ng=1  $ mirror of xm31

* power-up state
* With set and rst equal while VDDA rises, the symmetric latch sat on its
* balance point and the power-up transient stopped at -40 C. The load on q
* makes it power up with q low (cmp low).
xcq  q    vssa   cap_cmim w=2.58u l=2.58u                  $ 10 fF, q rises last

* down-shifter to vddl
* Only hv gates may see the vdda swing, so the first stage is hv on vddl.
xm36 cmpb q      vssa vssa sg13_hv_nmos w=0.6u l=0.45u ng=1  $ full vdda drive on the gate
xm37 cmpb q      vddl vddl sg13_hv_pmos w=4u   l=0.4u  ng=1  $ only vddl of drive, so wide
xm38 cmp  cmpb   vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1  $ restores edges on vddl
xm39 cmp  cmpb   vddl vddl sg13_lv_pmos w=1u   l=0.13u ng=1  $ mobility ratio

.ends vref_cmp
