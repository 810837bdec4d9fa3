* ============================================================================
* lo_core.sp  Eight-phase LO without its prescaler
* ============================================================================

.subckt lo_core vdda vddb vddd vss iref ref en inj_en
+ dac_t0 dac_t1 dac_t2 dac_t3 dac_t4 dac_t5 dac_t6 dac_t7 dac_t8 dac_t9 dac_t10 dac_t11 dac_t12 dac_t13 dac_t14
+ dac_b0 dac_b1 dac_b2 dac_b3 dac_b4 dac_b5
+ lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 tap0

* bias
xdac iref en dac_t0 dac_t1 dac_t2 dac_t3 dac_t4 dac_t5 dac_t6 dac_t7 dac_t8 dac_t9 dac_t10 dac_t11 dac_t12 dac_t13 dac_t14
+ dac_b0 dac_b1 dac_b2 dac_b3 dac_b4 dac_b5 vbp vbn vdda vss starve_dac

* bias wires
* About 150 um of met2 each from the DAC to the four cells, at 0.1 fF/um.
cwbp vbp vss 15f
cwbn vbn vss 15f

* ring
xring ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vbp vbn en en_ring_b injp injn vdda vss ring_core
xinvring en vss vss vdda vdda en_ring_b sky130_fd_sc_hd__inv_1

* injection
xslim ref inj_en en injp injn vddd vss pulse_slimmer

* phase buffers
xbuf0 ph0 lo0 tap0 vddb vss phase_buffer
xbuf1 ph1 lo1 tap1 vddb vss phase_buffer
xbuf2 ph2 lo2 tap2 vddb vss phase_buffer
xbuf3 ph3 lo3 tap3 vddb vss phase_buffer
xbuf4 ph4 lo4 tap4 vddb vss phase_buffer
xbuf5 ph5 lo5 tap5 vddb vss phase_buffer
xbuf6 ph6 lo6 tap6 vddb vss phase_buffer
xbuf7 ph7 lo7 tap7 vddb vss phase_buffer

* tap dummies
* lo0's tap leaves the core for the prescaler. The other seven carry a copy
* of its input stage, so every buffer and ring node sees the same load.
xtap1 tap1 vddd vss tap_dummy
xtap2 tap2 vddd vss tap_dummy
xtap3 tap3 vddd vss tap_dummy
xtap4 tap4 vddd vss tap_dummy
xtap5 tap5 vddd vss tap_dummy
xtap6 tap6 vddd vss tap_dummy
xtap7 tap7 vddd vss tap_dummy

.ends lo_core
