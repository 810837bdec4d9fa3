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
* Starved rails at their running level. Started from the operating point,
* a trim at ff and code 133 read no lo0 rise from 10 to 250 ns, although
* the ring ran, while vbot sat 0.1 to 0.2 V above its running level.
.include rail_start.inc

* ----------------------------------------------------------------------------
* Control
* ----------------------------------------------------------------------------
* Phase is the mean delay of the 32 lo0 rises after each reference edge, in
* degrees of the locked period, less the whole ring cycles, so the sawtooth
* of sub-harmonic locking is the same in every sample.
* Each code runs twice, from an arbitrary start and from a start whose first
* injected edge lies 180 deg from the final phase of the first run. Both runs
* end at the same final phase, so it is taken from the run whose last four
* samples lie closer together. The phase closes on its final value by a factor of
* about 0.6 a reference period, so samples are taken up to 0.9 us after inj_en,
* where the mean of the last four is within about 0.5 deg of it.
* At the 20 ps step limit the last four samples of every run lay within
* 0.73 deg of their mean at tt, ss and ff. Injection starts half
* a reference period after the first reference edge, so sample 0 gives the
* free-running phase. Each run stops three ring periods after its last
* sample's 32 rises, which leaves room for the start shift.
.control
set num_threads=1
save lo0
set trim_from = 200n
set trim_stop = 262n
.include trim.inc

let tref    = 1/12.61e6
let tring   = tref/32
let tinj    = 30n + 0.5*tref
let tread   = tinj + 0.9u
let last    = floor((tread - 30n - 2*tring)/tref)
let tstop   = 30n + (last + 1)*tref + 3*tring
let code_hi = $code_trim + ceil(($target + 0.3 - $f_trim) / $slope) + 1
let code_lo = $code_trim - ceil(($f_trim - $target + 0.3) / $slope) - 1
set tref = $&tref
set tring = $&tring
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
    let tfirst = 30n + $shift
    set tfirst = $&tfirst
    set tfirst$start = $&tfirst
    alterparam tref0 = $tfirst
    reset
    * 20 ps: at 50 ps the L=3 core's locked phase at ss scattered by about
    * 2 deg from one reference period to the next, and at 10 ps by 0.01 deg
    tran 20p $tstop 0 20p

    * one sample a reference period, unwrapped against the one before
    set phases = ( )
    let previous = 0
    let index = 0
    while index <= $last
      let tsample = $tfirst + index * $tref
      let sum = 0
      let latest = tsample
      let rise = 1
      while rise <= 32
        meas tran edge when v(lo0)=0.9 rise=$&rise td=$&tsample
        if edge le latest
          echo "Error: lo0 rise $&rise after the sample at $&tsample s is missing"
          quit 1
        end
        let latest = edge
        let sum = sum + edge - (rise - 1)*$tring
        let rise = rise + 1
      end
      let phase = (sum/32 - tsample)/$tring*360
      let phase = phase - 360*floor((phase - previous + 180)/360)
      if index = 0
        let before = phase
      end
      set phases = ( $phases $&phase )
      let previous = phase
      let index = index + 1
    end
    .include measure_lock_tail.inc
    set phases$start = ( $phases )
    set final$start = $final
    set spread$start = $spread
    echo "code $code_now start $start: before $&before deg, tail $final deg within $spread deg"

    * the second start puts the first injected edge 180 deg from final
    let drift    = 360*($f_free * 1e6 * $tref - 32)
    let injected = before - drift
    let offset   = (injected - $final - 180)/360
    let offset   = offset - floor(offset)
    let shift    = offset*$tring
    set shift = $&shift
  end

  * final phase from the tighter tail
  set final = $final0
  let tighter = $spread1 lt $spread0
  if tighter
    set final = $final1
  end
  set phases = ( $phases0 )
  set tfirst = $tfirst0
  .include measure_settle.inc
  set phases = ( $phases1 )
  set tfirst = $tfirst1
  .include measure_settle.inc
end

* run time for the CPU record
rusage everything
.endc

.end
