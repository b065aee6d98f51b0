* =============================================================================
* fixture_top.spice  Supplies, clock, reset and load of the whole circuit
* =============================================================================

* The deck supplies VDDA and sets trst (release of rst_n). The logic rail is
* up from the start; clock and reset come from 1 kohm sources with 5 ns
* edges.
vddl  vddl_src 0 {vddl}
rvddl vddl_src vddl 2
vclk  clk_src 0 pulse(0 {vddl} 0.5u 5n 5n 495n 1u)
rclk  clk_src clk 1k
vrst  rst_src 0 pwl(0 0 {trst} 0 {trst + 5n} {vddl})
rrst  rst_src rst_n 1k

* ---------------------------------------------------------------------------
* reference and consumers
* ---------------------------------------------------------------------------
xtop vdda vddl 0 clk rst_n vref done code0 code1 code2 code3 code4 code5 vref_top
xload vref 0 cap_cmim w=36.3u l=36.3u
