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

* Ring started from one side of the twist, injection off, with its starved
* rails at their running level so that they do not kick the bias
.ic v(xdut.ph0)=0 v(xdut.ph4)={vdd}
.include rail_start.inc

* ----------------------------------------------------------------------------
* Control
* ----------------------------------------------------------------------------
* One mismatch sample, trimmed as the SAR would trim it by two free-running
* runs (trim.inc), because a sample left near the edge of its lock range
* carries a larger injection disturbance than a calibrated part. The last
* trim run also gives the lo0 edge times and the slimmer's pulse centre
* after a reference edge. The main run starts from the same state at the
* trimmed code, so its lo0 edges are those of the trim run scaled by the
* frequency ratio. The first reference edge is placed so that lo0 then rises
* lock_lead after the pulse centre, as it does once locked, and the steps
* are read over the reference period that starts lock_periods after the
* first injection. Started this way a sample needs no full lock transient.
* Each phase's time is the mean of its 32 rising crossings at mid-supply in
* that period, so the sawtooth and the disturbed injected cycle are averaged
* as the transmitter sees them. A step is the time from phase k to phase k+1
* in degrees of the locked period, and dev_ms_deg2 is the mean of
* (step - 45)^2 over the eight.
.control
set num_threads=1

* lo0 rises about 215 deg of the ring period after the pulse centre once
* locked (eight reference periods into trimmed runs of the drawn core at ss,
* two samples each at 0 and 70 C, read 214.2, 210.3, 219.8 and 216.9 deg).
* Started at 192 or at 216 deg, the same four samples gave dev_ms_deg2
* within 0.05 of each other.
set lock_lead = 215
set lock_periods = 3
save lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 ref xdut.xslim.refdb
+    xdut.ph0 xdut.ph1 xdut.ph2 xdut.ph3 xdut.ph4 xdut.ph5 xdut.ph6 xdut.ph7

* free-running trim
* With the rails started at their level, a trim read from 80 ns chose the
* code of one read from 100 ns, within one code, on four samples at ss and
* 0 C and two at 70 C. From 60 ns the ring still reads about 0.2 MHz low,
* two codes.
set trim_from = 80n
set trim_stop = 142n
.include trim.inc
meas tran supply find v(vddb) at=$trim_from
let middle = supply/2
meas tran lo0_edge when v(lo0)=$&middle rise=1 td=30n
meas tran ref_rise when v(ref)=$&middle rise=1
meas tran dly_fall when v(xdut.xslim.refdb)=$&middle fall=1

* reference phase for a start near lock
let tref     = 1/12.61e6
let centre   = (ref_rise + dly_fall)/2 - 20n
let lo0_next = lo0_edge*f_two/$f_trim
let period   = 1e-6/$f_trim
let target   = lo0_next - centre - $lock_lead*period/360
let turns    = ceil((40n - target)/period)
let tfirst   = target + turns*period
let from     = tfirst + $lock_periods*tref
let tstop    = from + 1.1*tref
set tfirst = $&tfirst
set from = $&from
set tstop = $&tstop
set centre = $&centre

* locked run
alterparam code = $code_trim
alterparam injon = 1
alterparam tinj = 30n
alterparam tref0 = $tfirst
reset
tran 20p $tstop 0 50p
let tref  = 1/12.61e6
let tring = tref/32
let from  = $from
meas tran supply find v(vddb) at=$&from
let middle = supply/2
meas tran lead_edge when v(lo0)=$&middle rise=1 td=$&from
let lead = (lead_edge - $from - $centre)/tring*360
let lead = lead - 360*floor(lead/360)
echo "lock_lead_deg = $&lead"

.include measure_phase.inc
echo "trimmed_code = $code_trim"

* run time for the CPU record
rusage everything
.endc

.end
