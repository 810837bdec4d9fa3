* ============================================================================
* phase_net.sp  Mismatch-filtering resistor ring of the eight phases
* ============================================================================

.subckt phase_net ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vss

* adjacent-phase resistors
* 9.0 kohm each at tt. w=1.41 is the kit's discrete width nearest the first
* cut's w=1, and its 53 um2 of body keeps the resistor match well under the
* delay cells' own spread.
xr0 ph0 ph1 vss sky130_fd_pr__res_high_po_1p41 l=37.8
xr1 ph1 ph2 vss sky130_fd_pr__res_high_po_1p41 l=37.8
xr2 ph2 ph3 vss sky130_fd_pr__res_high_po_1p41 l=37.8
xr3 ph3 ph4 vss sky130_fd_pr__res_high_po_1p41 l=37.8
xr4 ph4 ph5 vss sky130_fd_pr__res_high_po_1p41 l=37.8
xr5 ph5 ph6 vss sky130_fd_pr__res_high_po_1p41 l=37.8
xr6 ph6 ph7 vss sky130_fd_pr__res_high_po_1p41 l=37.8
xr7 ph7 ph0 vss sky130_fd_pr__res_high_po_1p41 l=37.8

.ends phase_net
