* ============================================================================
* vref_lsup.spice    one-bit up-shifter, VDDL to VDDA
* ============================================================================

.subckt vref_lsup vdda vddl vss in out outb

* input inverter on vddl
xmni1 inb in  vss  vss  sg13_lv_nmos w=0.5u  l=0.13u ng=1  $ one small gate load for the driving cell
xmpi1 inb in  vddl vddl sg13_lv_pmos w=1u    l=0.13u ng=1  $ mobility ratio, symmetric threshold

* cross-coupled core, outputs taken from it
* The pull-downs see only vddl on their gates (1.08 V worst), so they are
* wide at minimum length and the loads are narrow and long to lose the fight.
* The loads still lift a few tens of fF of switch gates within about 10 ns,
* so no output inverters are added; each device costs simulation time in
* every whole-circuit run.
xmn1 outb in  vss  vss  sg13_hv_nmos w=8u   l=0.45u ng=2  $ overdrive about 0.3 V at ss_cold
xmn2 out  inb vss  vss  sg13_hv_nmos w=8u   l=0.45u ng=2  $ matches xmn1
xmp1 outb out  vdda vdda sg13_hv_pmos w=0.3u l=1u    ng=1  $ weak, pull-down wins at 3.6 V
xmp2 out  outb vdda vdda sg13_hv_pmos w=0.3u l=1u    ng=1  $ matches xmp1

.ends vref_lsup
