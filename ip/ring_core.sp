* ============================================================================
* ring_core.sp  Four-stage ring with its phase network
* ============================================================================

.subckt ring_core ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vbp vbn injp injn vdd vss

* delay cells
* ph(k) is cell k's outp and ph(k+4) its outn. Cell 0 takes cell 3's outputs
* crossed, which is the inversion that closes the ring.
xcell0 ph7 ph3 ph0 ph4 vbp vbn injp injn vdd vss delay_cell
xcell1 ph0 ph4 ph1 ph5 vbp vbn vss  vdd  vdd vss delay_cell
xcell2 ph1 ph5 ph2 ph6 vbp vbn vss  vdd  vdd vss delay_cell
xcell3 ph2 ph6 ph3 ph7 vbp vbn vss  vdd  vdd vss delay_cell

* phase network
xnet ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vss phase_net

* wire loads
* About 40 um of metal 1 and 2 per phase node in a one-row floor plan, at
* 0.1 fF/um, lumped at the node.
cw0 ph0 vss 4f
cw1 ph1 vss 4f
cw2 ph2 vss 4f
cw3 ph3 vss 4f
cw4 ph4 vss 4f
cw5 ph5 vss 4f
cw6 ph6 vss 4f
cw7 ph7 vss 4f

.ends ring_core
