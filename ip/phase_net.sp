* ============================================================================
* phase_net.sp  Mismatch-filtering resistor ring of the eight phases
* ============================================================================

.subckt phase_net ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vss

* adjacent-phase resistors
* 325 ohm/sq body at w=1 um plus one head, about 9 kohm each. The wide body
* keeps the resistor match well under the delay cells' own spread.
xr0 ph0 ph1 vss sky130_fd_pr__res_high_po w=1 l=26.5
xr1 ph1 ph2 vss sky130_fd_pr__res_high_po w=1 l=26.5
xr2 ph2 ph3 vss sky130_fd_pr__res_high_po w=1 l=26.5
xr3 ph3 ph4 vss sky130_fd_pr__res_high_po w=1 l=26.5
xr4 ph4 ph5 vss sky130_fd_pr__res_high_po w=1 l=26.5
xr5 ph5 ph6 vss sky130_fd_pr__res_high_po w=1 l=26.5
xr6 ph6 ph7 vss sky130_fd_pr__res_high_po w=1 l=26.5
xr7 ph7 ph0 vss sky130_fd_pr__res_high_po w=1 l=26.5

.ends phase_net
