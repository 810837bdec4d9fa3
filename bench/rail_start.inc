* ============================================================================
* rail_start.inc  Starved rails of lo_core started at their running level
* ============================================================================

* The levels are a fit over codes, supplies and corners, within 20 mV. A
* schematic core names its rails otherwise, so there the lines are skipped
* with a warning.
.param rail_top = {1.478 + 0.14*(vdd - 1.8) + (0.055 + 0.139*(vdd - 1.8))*code/1023}
.param rail_bot = {0.222 + 0.42*(vdd - 1.8)}
.ic v(xdut.xring.xcell0_vtop)={rail_top}
.ic v(xdut.xring.xcell1_vtop)={rail_top}
.ic v(xdut.xring.xcell2_vtop)={rail_top}
.ic v(xdut.xring.xcell3_vtop)={rail_top}
.ic v(xdut.xring.xcell0_vbot)={rail_bot}
.ic v(xdut.xring.xcell1_vbot)={rail_bot}
.ic v(xdut.xring.xcell2_vbot)={rail_bot}
.ic v(xdut.xring.xcell3_vbot)={rail_bot}
