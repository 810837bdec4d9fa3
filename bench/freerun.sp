* ilro8 free-running frequency at codes 0 and 1023, with the prescaler
* ============================================================================
* freerun.sp  Free-running range and prescaler division
* ============================================================================

* ----------------------------------------------------------------------------
* Include
* ----------------------------------------------------------------------------
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../ip/delay_cell.sp
.include ../ip/phase_net.sp
.include ../ip/ring_core.sp
.include ../ip/starve_dac.sp
.include ../ip/pulse_slimmer.sp
.include ../ip/phase_buffer.sp
.include ../ip/prescaler.sp
.include ../ip/tap_dummy.sp
.include ../ip/lo_core.sp
.include ../ip/ilro8.sp
.include pa_slice.sp

.param vdd = 1.8
.include harness.inc
.include dut_ilro8.inc
.include controls.inc
.include code.inc

* Ring started from one side of the twist, injection off. The starved rails
* start at their running level (a fit over codes and corners, within 30 mV),
* so the rails do not kick the bias when the ring starts. A schematic core
* names its rails otherwise, so there they are skipped with a warning.
.param rail_top = {1.406 + 0.274*(vdd - 1.8) + (0.049 + 0.015*(vdd - 1.8))*code/1023}
.param rail_bot = {0.282 + 0.692*(vdd - 1.8)}
.ic v(xdut.xcore.ph0)=0 v(xdut.xcore.ph4)={vdd}
.ic v(xdut.xcore.xring.xcell0_vtop)={rail_top}
.ic v(xdut.xcore.xring.xcell1_vtop)={rail_top}
.ic v(xdut.xcore.xring.xcell2_vtop)={rail_top}
.ic v(xdut.xcore.xring.xcell3_vtop)={rail_top}
.ic v(xdut.xcore.xring.xcell0_vbot)={rail_bot}
.ic v(xdut.xcore.xring.xcell1_vbot)={rail_bot}
.ic v(xdut.xcore.xring.xcell2_vbot)={rail_bot}
.ic v(xdut.xcore.xring.xcell3_vbot)={rail_bot}

* ----------------------------------------------------------------------------
* Control
* ----------------------------------------------------------------------------
* Frequency over 30 lo0 cycles from 140 ns, where the bias transient left
* after a start with the rails at their running level is about 0.03 % (ff,
* code 0). One whole div period after 130 ns, between the first and third
* crossings, must hold exactly 32 lo0 cycles, which also catches a
* prescaler that drops edges only at the ends of the range. div toggles
* every 16 cycles, so either edge may start the period.
.control
set num_threads=1
save lo0 div
foreach setting 0 1023
  alterparam code = $setting
  reset
  tran 20p 300n 0 50p
  meas tran first    when v(lo0)=0.9 rise=1  td=140n
  meas tran last     when v(lo0)=0.9 rise=31 td=140n
  meas tran divfirst when v(div)=0.9 cross=1 td=130n
  meas tran divnext  when v(div)=0.9 cross=3 td=130n
  let period = (last-first)/30
  let f_mhz  = 1e-6/period
  let cycles = (divnext-divfirst)/period
  if $setting = 0
    echo "f_code0_mhz = $&f_mhz"
  else
    echo "f_code1023_mhz = $&f_mhz"
  end
  echo "div_cycles = $&cycles"
end

* run time for the CPU record
echo "simulated_us = 0.6"
rusage everything
.endc

.end
