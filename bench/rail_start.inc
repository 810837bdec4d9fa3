* ============================================================================
* rail_start.inc  Starved rails of lo_core started at their running level
* ============================================================================

* The levels are a fit over codes, supplies and corners, within 30 mV. A
* schematic core names its rails otherwise, so there the lines are skipped
* with a warning.
.param rail_top = {1.406 + 0.274*(vdd - 1.8) + (0.049 + 0.015*(vdd - 1.8))*code/1023}
.param rail_bot = {0.282 + 0.692*(vdd - 1.8)}
.ic v(xdut.xring.xcell0_vtop)={rail_top}
.ic v(xdut.xring.xcell1_vtop)={rail_top}
.ic v(xdut.xring.xcell2_vtop)={rail_top}
.ic v(xdut.xring.xcell3_vtop)={rail_top}
.ic v(xdut.xring.xcell0_vbot)={rail_bot}
.ic v(xdut.xring.xcell1_vbot)={rail_bot}
.ic v(xdut.xring.xcell2_vbot)={rail_bot}
.ic v(xdut.xring.xcell3_vbot)={rail_bot}
