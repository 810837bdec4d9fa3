* ============================================================================
* pulse_slimmer.sp  Gated reference edge detector, single to differential
* ============================================================================

.subckt pulse_slimmer ref inj_en en injp injn vdd vss

* delay line
* Two kit delay buffers and one inverter set the pulse width, about 0.55 ns
* at tt, 0.89 ns at ss and 0.42 ns at ff, under three quarters of a half
* ring period at the slow corner. With one buffer (0.39 ns at tt) the drawn
* core pulled in from the late side by only a sixth of its error a period.
* The odd inversion gives the edge detector its delayed complement.
xdly0 ref  vss vss vdd vdd dly0  sky130_fd_sc_hd__clkdlybuf4s50_1
xdly1 dly0 vss vss vdd vdd dly   sky130_fd_sc_hd__clkdlybuf4s25_1
xinv dly  vss vss vdd vdd refdb sky130_fd_sc_hd__inv_1

* gated edge detector
xedge ref refdb inj_en vss vss vdd vdd pulse_n sky130_fd_sc_hd__nand3_1

* differential drive
* injp is also held high while en is low, so cell 0 pulls ph0 and through the
* network every phase to ground, a defined sleep state with no current.
xinjp pulse_n en vss vss vdd vdd injp sky130_fd_sc_hd__nand2_2
xbufn pulse_n vss vss vdd vdd injn_pre sky130_fd_sc_hd__inv_1
xinjn injn_pre vss vss vdd vdd injn sky130_fd_sc_hd__inv_2

* wire loads
* About 30 um from the slimmer to cell 0 on each drive line.
cwp injp vss 3f
cwn injn vss 3f

.ends pulse_slimmer
