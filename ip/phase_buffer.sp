* ============================================================================
* phase_buffer.sp  Matched phase buffer with PA driver and tap
* ============================================================================

.subckt phase_buffer ph lo tap vdd vss

* matched first stage
* Gate area 3 um2 at L=0.5 keeps the threshold sigma near 4 mV, within the
* step budget at a node slope of about 2 mV/ps. It is the largest load on a
* ring node after the wiring, so it is no larger than matching needs.
xmp1 mid ph vdd vdd sky130_fd_pr__pfet_01v8 w=4   l=0.5  ad=1.16  as=1.16  pd=8.58 ps=8.58   $ 2 um2, P/N set for a mid-rail trip
xmn1 mid ph vss vss sky130_fd_pr__nfet_01v8 w=2   l=0.5  ad=0.58  as=0.58  pd=4.58 ps=4.58   $ 1 um2

* PA driver
xmp2 lo  mid vdd vdd sky130_fd_pr__pfet_01v8 w=6   l=0.15 ad=1.74  as=1.74  pd=12.6 ps=12.6   $ 40 fF slice in under 60 ps
xmn2 lo  mid vss vss sky130_fd_pr__nfet_01v8 w=3   l=0.15 ad=0.87  as=0.87  pd=6.58 ps=6.58

* tap inverter
* Hangs behind the first stage with the driver, so the prescaler or its dummy
* never loads the ring node. Every buffer carries one.
xmp3 tap mid vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ drives the prescaler input
xmn3 tap mid vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.218 as=0.218 pd=2.08 ps=2.08

* wire loads
* 20 um between first stage and driver, 60 um from driver to the PA edge.
cwm mid vss 2f
cwl lo  vss 6f

.ends phase_buffer
