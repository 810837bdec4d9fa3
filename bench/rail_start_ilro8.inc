* ============================================================================
* rail_start_ilro8.inc  Starved rails of ilro8 started at their running level
* ============================================================================

* A schematic core names its rails otherwise, so there the lines are skipped
* with a warning.
.include rail_levels.inc
.ic v(xdut.xcore.xring.xcell0_vtop)={rail_top}
.ic v(xdut.xcore.xring.xcell1_vtop)={rail_top}
.ic v(xdut.xcore.xring.xcell2_vtop)={rail_top}
.ic v(xdut.xcore.xring.xcell3_vtop)={rail_top}
.ic v(xdut.xcore.xring.xcell0_vbot)={rail_bot}
.ic v(xdut.xcore.xring.xcell1_vbot)={rail_bot}
.ic v(xdut.xcore.xring.xcell2_vbot)={rail_bot}
.ic v(xdut.xcore.xring.xcell3_vbot)={rail_bot}
