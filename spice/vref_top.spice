* =============================================================================
* vref_top.spice  numbat-vref with its controller and level shifters
* =============================================================================

* The controller runs in ngspice through d_cosim; the deck supplies its model
* card (vref_sar_cosim) with the path of the compiled controller. Logic pins
* are on VDDL and pass through kit standard cells, so every analog input sees
* a real CMOS edge.
.subckt vref_top vdda vddl vss clk rst_n vref done code0 code1 code2 code3 code4 code5

* ---------------------------------------------------------------------------
* logic inputs
* ---------------------------------------------------------------------------
xbi_clk clk_buf clk vddl vss sg13g2_buf_1
xbi_rst_n rst_n_buf rst_n vddl vss sg13g2_buf_1
xbi_cmp cmp_buf cmp vddl vss sg13g2_buf_1
xbi_ready ready_buf ready vddl vss sg13g2_buf_1
aadc [clk_buf rst_n_buf cmp_buf ready_buf] [clk_dig rst_n_dig cmp_dig ready_dig] vref_bridge_in
.model vref_bridge_in adc_bridge in_low={vddl/2} in_high={vddl/2} rise_delay=1n fall_delay=1n

* ---------------------------------------------------------------------------
* controller
* ---------------------------------------------------------------------------
* d_cosim maps the first node of each list to the most significant bit:
* in = {ready, cmp, rst_n, clk}, out = {done, sel, strobe, irst, cal, code}.
asar [ready_dig cmp_dig rst_n_dig clk_dig]
+ [done_dig sel8_dig sel7_dig sel6_dig sel5_dig sel4_dig sel3_dig sel2_dig sel1_dig sel0_dig strobe_dig irst_dig cal_dig d5_dig d4_dig d3_dig d2_dig d1_dig d0_dig] vref_sar_cosim

* ---------------------------------------------------------------------------
* logic outputs
* ---------------------------------------------------------------------------
* The bridges stand for the controller's flops and switch in 0.1 ns; the kit
* buffers behind them shape the real edge. With 3 ns ramps the buffers
* switched inside the ramp, and the whole-circuit transient stopped a few ns
* after DEM handovers (design note 7).
adac [done_dig sel8_dig sel7_dig sel6_dig sel5_dig sel4_dig sel3_dig sel2_dig sel1_dig sel0_dig strobe_dig irst_dig cal_dig d5_dig d4_dig d3_dig d2_dig d1_dig d0_dig]
+ [done_a sel8_a sel7_a sel6_a sel5_a sel4_a sel3_a sel2_a sel1_a sel0_a strobe_a irst_a cal_a d5_a d4_a d3_a d2_a d1_a d0_a] vref_bridge_out
.model vref_bridge_out dac_bridge out_low=0 out_high={vddl} out_undef={vddl/2} t_rise=0.1n t_fall=0.1n

xbo_done done done_a vddl vss sg13g2_buf_1
xbo_d0 code0 d0_a vddl vss sg13g2_buf_1
xbo_d1 code1 d1_a vddl vss sg13g2_buf_1
xbo_d2 code2 d2_a vddl vss sg13g2_buf_1
xbo_d3 code3 d3_a vddl vss sg13g2_buf_1
xbo_d4 code4 d4_a vddl vss sg13g2_buf_1
xbo_d5 code5 d5_a vddl vss sg13g2_buf_1
xbo_cal cal_l cal_a vddl vss sg13g2_buf_1
xbo_irst irst_l irst_a vddl vss sg13g2_buf_1
xbo_strobe strobe_l strobe_a vddl vss sg13g2_buf_1
xbo_sel0 sel0_l sel0_a vddl vss sg13g2_buf_1
xbo_sel1 sel1_l sel1_a vddl vss sg13g2_buf_1
xbo_sel2 sel2_l sel2_a vddl vss sg13g2_buf_1
xbo_sel3 sel3_l sel3_a vddl vss sg13g2_buf_1
xbo_sel4 sel4_l sel4_a vddl vss sg13g2_buf_1
xbo_sel5 sel5_l sel5_a vddl vss sg13g2_buf_1
xbo_sel6 sel6_l sel6_a vddl vss sg13g2_buf_1
xbo_sel7 sel7_l sel7_a vddl vss sg13g2_buf_1
xbo_sel8 sel8_l sel8_a vddl vss sg13g2_buf_1

* ---------------------------------------------------------------------------
* up-shifters, 1.2 to 3.3 V
* ---------------------------------------------------------------------------
xls_d0 vdda vddl vss code0 d0 db0 vref_lsup
xls_d1 vdda vddl vss code1 d1 db1 vref_lsup
xls_d2 vdda vddl vss code2 d2 db2 vref_lsup
xls_d3 vdda vddl vss code3 d3 db3 vref_lsup
xls_d4 vdda vddl vss code4 d4 db4 vref_lsup
xls_d5 vdda vddl vss code5 d5 db5 vref_lsup
xls_cal vdda vddl vss cal_l cal calb vref_lsup
xls_irst vdda vddl vss irst_l irst irstb vref_lsup
xls_strobe vdda vddl vss strobe_l strobe strobeb vref_lsup
xls_sel0 vdda vddl vss sel0_l sel0 selb0 vref_lsup
xls_sel1 vdda vddl vss sel1_l sel1 selb1 vref_lsup
xls_sel2 vdda vddl vss sel2_l sel2 selb2 vref_lsup
xls_sel3 vdda vddl vss sel3_l sel3 selb3 vref_lsup
xls_sel4 vdda vddl vss sel4_l sel4 selb4 vref_lsup
xls_sel5 vdda vddl vss sel5_l sel5 selb5 vref_lsup
xls_sel6 vdda vddl vss sel6_l sel6 selb6 vref_lsup
xls_sel7 vdda vddl vss sel7_l sel7 selb7 vref_lsup
xls_sel8 vdda vddl vss sel8_l sel8 selb8 vref_lsup

* ---------------------------------------------------------------------------
* analog blocks
* ---------------------------------------------------------------------------
xana vdda vddl vss vref ready cmp strobe cal calb irst irstb
+ d0 d1 d2 d3 d4 d5 db0 db1 db2 db3 db4 db5
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8
+ selb0 selb1 selb2 selb3 selb4 selb5 selb6 selb7 selb8 vref_analog
* ---------------------------------------------------------------------------
* wire loads
* ---------------------------------------------------------------------------
* Estimated until the level is drawn: about 0.1 fF/um for a minimum-width
* Metal1 or Metal2 line over field oxide, area and both fringes ("SG13G2
* Process Specification", section 2.17, Parasitic Capacitances), as cap_cmim
* sized to the estimate (1.5 fF/um2). The VDDL lines from the controller's
* buffers to the up-shifters are taken as 50 um (5 fF) and the VDDA lines from
* the up-shifters to the switch gates as 100 um (10 fF).
xwl_code0     code0     vss cap_cmim w=1.83u l=1.83u
xwl_code1     code1     vss cap_cmim w=1.83u l=1.83u
xwl_code2     code2     vss cap_cmim w=1.83u l=1.83u
xwl_code3     code3     vss cap_cmim w=1.83u l=1.83u
xwl_code4     code4     vss cap_cmim w=1.83u l=1.83u
xwl_code5     code5     vss cap_cmim w=1.83u l=1.83u
xwl_cal_l     cal_l     vss cap_cmim w=1.83u l=1.83u
xwl_irst_l    irst_l    vss cap_cmim w=1.83u l=1.83u
xwl_strobe_l  strobe_l  vss cap_cmim w=1.83u l=1.83u
xwl_sel0_l    sel0_l    vss cap_cmim w=1.83u l=1.83u
xwl_sel1_l    sel1_l    vss cap_cmim w=1.83u l=1.83u
xwl_sel2_l    sel2_l    vss cap_cmim w=1.83u l=1.83u
xwl_sel3_l    sel3_l    vss cap_cmim w=1.83u l=1.83u
xwl_sel4_l    sel4_l    vss cap_cmim w=1.83u l=1.83u
xwl_sel5_l    sel5_l    vss cap_cmim w=1.83u l=1.83u
xwl_sel6_l    sel6_l    vss cap_cmim w=1.83u l=1.83u
xwl_sel7_l    sel7_l    vss cap_cmim w=1.83u l=1.83u
xwl_sel8_l    sel8_l    vss cap_cmim w=1.83u l=1.83u
xwl_d0        d0        vss cap_cmim w=2.58u l=2.58u
xwl_d1        d1        vss cap_cmim w=2.58u l=2.58u
xwl_d2        d2        vss cap_cmim w=2.58u l=2.58u
xwl_d3        d3        vss cap_cmim w=2.58u l=2.58u
xwl_d4        d4        vss cap_cmim w=2.58u l=2.58u
xwl_d5        d5        vss cap_cmim w=2.58u l=2.58u
xwl_db0       db0       vss cap_cmim w=2.58u l=2.58u
xwl_db1       db1       vss cap_cmim w=2.58u l=2.58u
xwl_db2       db2       vss cap_cmim w=2.58u l=2.58u
xwl_db3       db3       vss cap_cmim w=2.58u l=2.58u
xwl_db4       db4       vss cap_cmim w=2.58u l=2.58u
xwl_db5       db5       vss cap_cmim w=2.58u l=2.58u
xwl_cal       cal       vss cap_cmim w=2.58u l=2.58u
xwl_calb      calb      vss cap_cmim w=2.58u l=2.58u
xwl_irst      irst      vss cap_cmim w=2.58u l=2.58u
xwl_irstb     irstb     vss cap_cmim w=2.58u l=2.58u
xwl_strobe    strobe    vss cap_cmim w=2.58u l=2.58u
xwl_sel0      sel0      vss cap_cmim w=2.58u l=2.58u
xwl_sel1      sel1      vss cap_cmim w=2.58u l=2.58u
xwl_sel2      sel2      vss cap_cmim w=2.58u l=2.58u
xwl_sel3      sel3      vss cap_cmim w=2.58u l=2.58u
xwl_sel4      sel4      vss cap_cmim w=2.58u l=2.58u
xwl_sel5      sel5      vss cap_cmim w=2.58u l=2.58u
xwl_sel6      sel6      vss cap_cmim w=2.58u l=2.58u
xwl_sel7      sel7      vss cap_cmim w=2.58u l=2.58u
xwl_sel8      sel8      vss cap_cmim w=2.58u l=2.58u
xwl_selb0     selb0     vss cap_cmim w=2.58u l=2.58u
xwl_selb1     selb1     vss cap_cmim w=2.58u l=2.58u
xwl_selb2     selb2     vss cap_cmim w=2.58u l=2.58u
xwl_selb3     selb3     vss cap_cmim w=2.58u l=2.58u
xwl_selb4     selb4     vss cap_cmim w=2.58u l=2.58u
xwl_selb5     selb5     vss cap_cmim w=2.58u l=2.58u
xwl_selb6     selb6     vss cap_cmim w=2.58u l=2.58u
xwl_selb7     selb7     vss cap_cmim w=2.58u l=2.58u
xwl_selb8     selb8     vss cap_cmim w=2.58u l=2.58u
.ends vref_top
