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

* Ring started from one side of the twist, injection off, with its starved
* rails at their running level so that they do not kick the bias
.ic v(xdut.xcore.ph0)=0 v(xdut.xcore.ph4)={vdd}
.include rail_start_ilro8.inc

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
