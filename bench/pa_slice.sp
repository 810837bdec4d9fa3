* ============================================================================
* pa_slice.sp  One PA switch slice as the buffer's load
* ============================================================================

.subckt pa_slice in vdd vss

* switch device
xmsw drain in vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.6 ps=48.6  $ about 40 fF of gate with overlap

* output network
* A poly resistor to vdd stands for the matching network, so the drain swings
* and the gate sees its Miller kick-back.
xrl drain vdd vss sky130_fd_pr__res_high_po_1p41 l=42.3 $ about 10 kohm, a swing of most of the rail
.ends pa_slice
