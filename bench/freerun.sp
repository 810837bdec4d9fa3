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

* Ring started from one side of the twist, injection off
.ic v(xdut.xcore.ph0)=0 v(xdut.xcore.ph4)={vdd}

* ----------------------------------------------------------------------------
* Control
* ----------------------------------------------------------------------------
* Frequency over 30 lo0 cycles from 200 ns, after the ring's start has
* stopped moving vbp (3 % at ff and code 0 at 100 ns). Two successive div
* edges after 190 ns must hold exactly 32 lo0 cycles, which also catches a
* prescaler that drops edges only at the ends of the range.
.control
set num_threads=1
save lo0 div
foreach setting 0 1023
  alterparam code = $setting
  reset
  tran 20p 430n 0 50p
  meas tran first    when v(lo0)=0.9 rise=1  td=200n
  meas tran last     when v(lo0)=0.9 rise=31 td=200n
  meas tran divfirst when v(div)=0.9 rise=1  td=190n
  meas tran divnext  when v(div)=0.9 rise=2  td=190n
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
echo "simulated_us = 0.86"
rusage everything
.endc

.end
