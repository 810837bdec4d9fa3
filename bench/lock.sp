* ilro8 lock settling from 0.3 MHz above and below, two start phases each
* ============================================================================
* lock.sp  Lock settling time of the injection-locked ring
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

.ic v(xdut.ph0)=0 v(xdut.ph4)={vdd}

* ----------------------------------------------------------------------------
* Control
* ----------------------------------------------------------------------------
* Phase is the delay of the first lo0 rise after each reference edge, in
* degrees of the locked period, so it is read once per reference period at
* the same ring cycle and the sawtooth of sub-harmonic locking never enters.
* settle_us runs from inj_en to the first sample after the last one more than
* 2 deg from the final phase, the mean of the four samples that end the run
* 1.0 us after inj_en. The samples carry about 1 deg of numerical scatter.
* A run whose last four samples are not all within 2 deg of their mean
* reports 99, not settled, which is stricter than the 2 us row. Injection
* starts 1.5 reference periods in, so the sample before it gives the
* free-running phase.
.control
set num_threads=1
save lo0
set trim_from = 60n
set trim_stop = 170n
.include trim.inc

let tref    = 1/12.61e6
let tinj    = 5n + 1.5*tref
let tstop   = tinj + 1.0u
let last    = floor((tstop - 5n - tref/32)/tref)
let code_hi = $code_trim + ceil(($target + 0.3 - $f_trim) / $slope) + 1
let code_lo = $code_trim - ceil(($f_trim - $target + 0.3) / $slope) - 1
set tref = $&tref
set tinj = $&tinj
set tstop = $&tstop
set last = $&last
set code_hi = $&code_hi
set code_lo = $&code_lo
alterparam injon = 1
alterparam tinj = $tinj

foreach code_now $code_hi $code_lo
  let f_free = $f_trim + $slope * ($code_now - $code_trim)
  set f_free = $&f_free
  alterparam code = $code_now
  set shift = 0
  foreach start 0 1
    let tfirst = 5n + $shift
    set tfirst = $&tfirst
    alterparam tref0 = $tfirst
    reset
    tran 20p $tstop 0 50p
    let tring = $tref / 32

    * final phase, the mean of the last four samples, each unwrapped
    * against the last one
    let tsample = $tfirst + $last * $tref
    meas tran edge when v(lo0)=0.9 rise=1 td=$&tsample
    let reference = (edge - tsample)/tring*360
    let final = 0
    let index = $last - 3
    while index <= $last
      let tsample = $tfirst + index * $tref
      meas tran edge when v(lo0)=0.9 rise=1 td=$&tsample
      let error = (edge - tsample)/tring*360 - reference
      let error = error - 360*floor((error + 180)/360)
      let final = final + (reference + error)/4
      let index = index + 1
    end

    * free-running phase before injection
    let tsample = $tfirst + $tref
    meas tran edge when v(lo0)=0.9 rise=1 td=$&tsample
    let before = (edge - tsample)/tring*360

    * last sample outside 2 deg of final
    let bad = 1
    let index = 2
    while index <= $last
      let tsample = $tfirst + index * $tref
      meas tran edge when v(lo0)=0.9 rise=1 td=$&tsample
      let error = (edge - tsample)/tring*360 - final
      let error = error - 360*floor((error + 180)/360)
      if abs(error) > 2
        let bad = index
      end
      let index = index + 1
    end
    let settle_us = ($tfirst + (bad + 1) * $tref - $tinj)*1e6

    * A sample among the last four outside 2 deg of their own mean means the
    * phase has no final value inside this run, so it counts as not settled.
    if bad > $last - 4
      let settle_us = 99
    end
    echo "code $code_now start $start: before $&before deg, final $&final deg"
    echo "settle_us = $&settle_us"

    * the second start puts the first injected edge 180 deg from the lock point
    let drift    = 360*($f_free * 1e6 * $tref - 32)
    let injected = before - drift
    let offset   = (injected - final - 180)/360
    let offset   = offset - floor(offset)
    let shift    = offset*tring
    set shift = $&shift
  end
end

* run time for the CPU record
rusage everything
.endc

.end
