* ============================================================================
* rail_start.inc  Starved rails of lo_core started at their running level
* ============================================================================

* A schematic core names its rails otherwise, so there the lines are skipped
* with a warning.
.include rail_levels.inc
.ic v(xdut.xring.xcell0_vtop)={rail_top}
.ic v(xdut.xring.xcell1_vtop)={rail_top}
.ic v(xdut.xring.xcell2_vtop)={rail_top}
.ic v(xdut.xring.xcell3_vtop)={rail_top}
.ic v(xdut.xring.xcell0_vbot)={rail_bot}
.ic v(xdut.xring.xcell1_vbot)={rail_bot}
.ic v(xdut.xring.xcell2_vbot)={rail_bot}
.ic v(xdut.xring.xcell3_vbot)={rail_bot}
