* ============================================================================
* starve_load.inc  Starve gates of the four ring cells as the DAC's load
* ============================================================================

* Channels tied to their own rail, so only the gate and overlap load the
* DAC's outputs. Sizes are the drawn core's starve devices.
xloadn0 vss vbn vss vss sky130_fd_pr__nfet_01v8 w=58.5 l=1.5 ad=16.97 as=16.97 pd=117.6 ps=117.6
xloadn1 vss vbn vss vss sky130_fd_pr__nfet_01v8 w=58.5 l=1.5 ad=16.97 as=16.97 pd=117.6 ps=117.6
xloadn2 vss vbn vss vss sky130_fd_pr__nfet_01v8 w=58.5 l=1.5 ad=16.97 as=16.97 pd=117.6 ps=117.6
xloadn3 vss vbn vss vss sky130_fd_pr__nfet_01v8 w=58.5 l=1.5 ad=16.97 as=16.97 pd=117.6 ps=117.6
xloadp0 vdd vbp vdd vdd sky130_fd_pr__pfet_01v8 w=117  l=1.5 ad=33.93 as=33.93 pd=234.6 ps=234.6
xloadp1 vdd vbp vdd vdd sky130_fd_pr__pfet_01v8 w=117  l=1.5 ad=33.93 as=33.93 pd=234.6 ps=234.6
xloadp2 vdd vbp vdd vdd sky130_fd_pr__pfet_01v8 w=117  l=1.5 ad=33.93 as=33.93 pd=234.6 ps=234.6
xloadp3 vdd vbp vdd vdd sky130_fd_pr__pfet_01v8 w=117  l=1.5 ad=33.93 as=33.93 pd=234.6 ps=234.6
