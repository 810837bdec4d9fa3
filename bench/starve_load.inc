* ============================================================================
* starve_load.inc  Starve gates of the four ring cells as the DAC's load
* ============================================================================

* Channels tied to their own rail, so only the gate and overlap load the
* DAC's outputs. Sizes are the delay cell's starve devices.
.param starve_wn = 80.13
.param starve_wp = 160.29
.param starve_l  = 3

xloadn0 vss vbn vss vss sky130_fd_pr__nfet_01v8 w={starve_wn} l={starve_l} ad={0.29*starve_wn} as={0.29*starve_wn} pd={2*starve_wn+0.6} ps={2*starve_wn+0.6}
xloadn1 vss vbn vss vss sky130_fd_pr__nfet_01v8 w={starve_wn} l={starve_l} ad={0.29*starve_wn} as={0.29*starve_wn} pd={2*starve_wn+0.6} ps={2*starve_wn+0.6}
xloadn2 vss vbn vss vss sky130_fd_pr__nfet_01v8 w={starve_wn} l={starve_l} ad={0.29*starve_wn} as={0.29*starve_wn} pd={2*starve_wn+0.6} ps={2*starve_wn+0.6}
xloadn3 vss vbn vss vss sky130_fd_pr__nfet_01v8 w={starve_wn} l={starve_l} ad={0.29*starve_wn} as={0.29*starve_wn} pd={2*starve_wn+0.6} ps={2*starve_wn+0.6}
xloadp0 vdd vbp vdd vdd sky130_fd_pr__pfet_01v8 w={starve_wp} l={starve_l} ad={0.29*starve_wp} as={0.29*starve_wp} pd={2*starve_wp+0.6} ps={2*starve_wp+0.6}
xloadp1 vdd vbp vdd vdd sky130_fd_pr__pfet_01v8 w={starve_wp} l={starve_l} ad={0.29*starve_wp} as={0.29*starve_wp} pd={2*starve_wp+0.6} ps={2*starve_wp+0.6}
xloadp2 vdd vbp vdd vdd sky130_fd_pr__pfet_01v8 w={starve_wp} l={starve_l} ad={0.29*starve_wp} as={0.29*starve_wp} pd={2*starve_wp+0.6} ps={2*starve_wp+0.6}
xloadp3 vdd vbp vdd vdd sky130_fd_pr__pfet_01v8 w={starve_wp} l={starve_l} ad={0.29*starve_wp} as={0.29*starve_wp} pd={2*starve_wp+0.6} ps={2*starve_wp+0.6}
