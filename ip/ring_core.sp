* ============================================================================
* ring_core.sp  Four-stage ring with its phase network
* ============================================================================

.subckt ring_core ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vbp vbn en enb injp injn vdd vss

* delay cells
* ph(k) is cell k's outp and ph(k+4) its outn. Cell 0 takes cell 3's outputs
* crossed, which is the inversion that closes the ring.
xcell0 ph7 ph3 ph0 ph4 vbp vbn en enb injp injn vdd vss delay_cell
xcell1 ph0 ph4 ph1 ph5 vbp vbn en enb vss  vdd  vdd vss delay_cell
xcell2 ph1 ph5 ph2 ph6 vbp vbn en enb vss  vdd  vdd vss delay_cell
xcell3 ph2 ph6 ph3 ph7 vbp vbn en enb vss  vdd  vdd vss delay_cell

* phase network
xnet ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vss phase_net

.ends ring_core
