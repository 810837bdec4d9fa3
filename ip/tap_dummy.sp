* ============================================================================
* tap_dummy.sp  Prescaler input copy for the unused buffer taps
* ============================================================================

.subckt tap_dummy clk vdd vss

* clock gates of the first TSPC stage
* Same devices as the prescaler's four clock inputs, with their channels tied
* to the rails, so each tap sees the gate load of lo0's tap.
xp1 vdd clk vdd vdd sky130_fd_pr__pfet_01v8 w=1.0  l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58  $ as the stacked input PMOS
xp2 vdd clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88  $ as the precharge PMOS
xn1 vss clk vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88  $ as the evaluate NMOS
xn2 vss clk vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88  $ as the output-stage NMOS

.ends tap_dummy
