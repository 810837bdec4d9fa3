* ============================================================================
* dut_lo_core.inc  Macro without its prescaler, for benches that never read div
* ============================================================================

xdut vdda vddb vddd 0 iref ref en inj_en
+ dac_t0 dac_t1 dac_t2 dac_t3 dac_t4 dac_t5 dac_t6 dac_t7 dac_t8 dac_t9 dac_t10 dac_t11 dac_t12 dac_t13 dac_t14
+ dac_b0 dac_b1 dac_b2 dac_b3 dac_b4 dac_b5
+ lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 tap0 lo_core

* The prescaler's edges cost about 40 % of a run, so lo0's tap drives an
* exact copy of its input load instead.
xtap0 tap0 vddd 0 tap_dummy
