* ilro8 frequency steps at the DAC's major carry transitions
* ============================================================================
* dac.sp  Frequency step at each thermometer carry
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

.param vdd = 1.8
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
* Each step is the DAC's output change at a carry, from two operating points,
* times the ring's gain in MHz per uA. The gain is the largest of three
* spans (codes 0 to 128, 128 to 512, 512 to 1023) from four short
* free-running runs, so a step is never read smaller than the ring makes it
* and a negative step keeps its sign. The DAC output is the current of the
* vbn diode pair that ends it, always from an operating point, because in a
* running ring the starve pulses ripple it by about 0.5 %. The gain runs
* time 20 lo0 cycles from 140 ns, as range_low does.
.control
set num_threads=1
save lo0

* ring gain
* Vectors die with the plot of their run, so values are carried in lists.
set gain_mhz = ( )
set gain_ua = ( )
foreach setting 0 128 512 1023
  alterparam code = $setting
  reset
  tran 20p 230n 0 50p
  meas tran supply find v(vdda) at=130n
  let middle = supply/2
  meas tran edge_a when v(lo0)=$&middle rise=1  td=140n
  meas tran edge_b when v(lo0)=$&middle rise=21 td=140n
  let f_mhz = 20e-6/(edge_b - edge_a)
  set f_mhz = $&f_mhz
  op
  let i_ua = (@m.xdut.xdac.xmndiode0.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xdac.xmndiode1.msky130_fd_pr__nfet_01v8[id])*1e6
  set gain_mhz = ( $gain_mhz $f_mhz )
  set gain_ua = ( $gain_ua $&i_ua )
  echo "code $setting: $&i_ua uA, $f_mhz MHz"
end
let mhz_per_ua = 0
let n = 1
while n < 4
  let m = n + 1
  let span = ($gain_mhz[$&m] - $gain_mhz[$&n])/($gain_ua[$&m] - $gain_ua[$&n])
  if span > mhz_per_ua
    let mhz_per_ua = span
  end
  let n = n + 1
end
set mhz_per_ua = $&mhz_per_ua
echo "ring_mhz_per_ua = $mhz_per_ua"

* DAC output at every major carry
set iout_list = ( )
foreach setting 63 64 127 128 191 192 255 256 319 320 383 384 447 448 511 512 575 576 639 640 703 704 767 768 831 832 895 896 959 960
  alterparam code = $setting
  reset
  op
  let iout = @m.xdut.xdac.xmndiode0.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xdac.xmndiode1.msky130_fd_pr__nfet_01v8[id]
  set iout_list = ( $iout_list $&iout )
end
let iout_below = vector(15)
let iout_above = vector(15)
let k = 0
while k < 15
  let below = 2*k + 1
  let above = 2*k + 2
  let iout_below[k] = $iout_list[$&below]
  let iout_above[k] = $iout_list[$&above]
  let k = k + 1
end
let mhz_per_ua = $mhz_per_ua
.include measure_carry.inc

* run time for the CPU record
rusage everything
.endc

.end
