* ============================================================================
* dut_ilro8.inc  Whole macro with its prescaler
* ============================================================================

xdut vdda vddb vddd 0 iref ref en inj_en
+ dac_t0 dac_t1 dac_t2 dac_t3 dac_t4 dac_t5 dac_t6 dac_t7 dac_t8 dac_t9 dac_t10 dac_t11 dac_t12 dac_t13 dac_t14
+ dac_b0 dac_b1 dac_b2 dac_b3 dac_b4 dac_b5
+ lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 div ilro8

* div drives one kit input, as lo_ctrl's synchroniser does
xdivload div 0 0 vddd vddd divb sky130_fd_sc_hd__inv_1
cdivb divb 0 2f
