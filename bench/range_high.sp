* ilro8 free-running frequency at code 1023, one mismatch sample
* ============================================================================
* range_high.sp  Free-running frequency at code 1023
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
.include ../ip/tap_dummy.sp
.include ../ip/lo_core.sp
.include pa_slice.sp

.param vdd  = 1.8
.include harness.inc
.include dut_lo_core.inc
.include controls.inc
.include code.inc

* Ring started from one side of the twist, injection off, with its starved
* rails at their running level so that they do not kick the bias
.ic v(xdut.ph0)=0 v(xdut.ph4)={vdd}
.include rail_start.inc

* ----------------------------------------------------------------------------
* Control
* ----------------------------------------------------------------------------
* Started with its rails at their running level, the ring at code 1023 is
* within 0.01 % of its settled frequency by 100 ns, so 20 lo0 cycles are
* timed from 120 ns.
.control
set num_threads=1
alterparam code = 1023
reset
save lo0
let first = -1
let last  = -1
tran 20p 180n 0 50p
meas tran first when v(lo0)=0.9 rise=1  td=120n
meas tran last  when v(lo0)=0.9 rise=21 td=120n

* A ring that stops or never starts leaves first and last at -1 and prints
* no figure, which signoff takes as a failed run.
if last > first
  let f_mhz = 20e-6/(last-first)
  echo "f_code1023_mhz = $&f_mhz"
else
  echo "error: lo0 has fewer than 21 rising edges after 120 ns"
end

* run time for the CPU record
rusage everything
.endc

.end
