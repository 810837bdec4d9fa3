* ilro8 adjacent-phase spread of one mismatch sample, locked
* ============================================================================
* phase.sp  Adjacent-phase deviation from 45 deg, locked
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

* Ring started from one side of the twist, injection off


.ic v(xdut.ph0)=0 v(xdut.ph4)={vdd}

* ----------------------------------------------------------------------------
* Control
* ----------------------------------------------------------------------------
* One mismatch sample: trimmed by one free-running run with the ss slope of
* 0.094 MHz per code (trim of the lock bench at ss), locked from 1.5
* reference periods in, and measured over the 10th whole reference period.
* Each phase's time is the mean of its 32 rising crossings at mid-supply in
* that period, so the sawtooth and the disturbed injected cycle are averaged
* as the transmitter sees them. A step is the time from phase k to phase k+1
* in degrees of the locked period, and dev_ms_deg2 is the mean of
* (step - 45)^2 over the eight.
.control
set num_threads=1
save lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7
+    xdut.ph0 xdut.ph1 xdut.ph2 xdut.ph3 xdut.ph4 xdut.ph5 xdut.ph6 xdut.ph7
* one free-running trim: code 512, then the slope measured at ss
alterparam code = 512
reset
tran 20p 170n 0 50p
meas tran trim_a when v(lo0)=0.9 rise=1  td=60n
meas tran trim_b when v(lo0)=0.9 rise=31 td=60n
let f_free    = 30e-6/(trim_b-trim_a)
let code_trim = 512 + floor((403.52 - f_free)/0.094 + 0.5)
if code_trim > 1023
  let code_trim = 1023
end
if code_trim < 0
  let code_trim = 0
end
set code_trim = $&code_trim
echo "trim code $code_trim from $&f_free MHz at code 512"
let tinj  = 20n + 1.5/12.61e6
let tstop = 20n + 10.1/12.61e6
set tinj = $&tinj
set tstop = $&tstop
alterparam code = $code_trim
alterparam injon = 1
alterparam tinj = $tinj
reset
tran 20p $tstop 0 50p
let tref  = 1/12.61e6
let tring = tref/32
let from  = 20n + 9*tref
meas tran supply find v(vddb) at=$&from
let middle = supply/2

.include measure_phase.inc
echo "trimmed_code = $code_trim"

* run time for the CPU record
rusage everything
.endc

.end
