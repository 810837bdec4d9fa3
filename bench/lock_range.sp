* ilro8 lock range from the correction per injection over a phase slip
* ============================================================================
* lock_range.sp  Lock range of the injection-locked ring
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
* Phase is the delay of the first lo0 rise after the middle of each reference
* period, in degrees of the locked period, read once per period at the same
* ring cycle and away from the injected edge. Two runs set the ring 2 MHz fast
* and then 2 MHz slow. The free-running samples before inj_en give the drift
* per period, and each injected step less that drift is the correction of
* one injection. The two free-running steps must agree within 6 deg
* (0.2 MHz), or the ring has not settled and the run fails.
*
* A run whose last four samples lie within 2 deg of their mean has locked, so
* its edge is at least the offset that it holds. A run that slips through a
* whole turn, by less than half a turn a period, gives its edge as its
* largest correction against the drift. Any other run (a two-period orbit,
* slow ringing or a slip too fast to unwrap) has no edge and fails.
.control
set num_threads=1
save lo0
set trim_from = 200n
set trim_stop = 262n
.include trim.inc

* probe settings
set offset  = 2.0
set free    = 2
set periods = 16

let tref   = 1/12.61e6
let tring  = tref/32
* The reference and the samples start at 160 ns, so the first sample falls
* at 200 ns with the trims' window. Read from 5 ns, the drift took in the
* ring's start-up and the settling of the drawn core's bias, which moved
* the edges by about 2 MHz, one up and the other down.
let tfirst = 160n
let last   = $free + $periods
let tinj   = tfirst + ($free + 0.75)*tref
let tstop  = tfirst + (last + 0.5)*tref + 4n
set tref   = $&tref
set tring  = $&tring
set tfirst = $&tfirst
set last   = $&last
set tinj   = $&tinj
set tstop  = $&tstop
set failed = 0

alterparam tref0 = $tfirst
alterparam injon = 1
alterparam tinj  = $tinj

foreach direction 1 -1
  let code_probe = $code_trim + floor($direction*$offset/$slope + 0.5)
  if code_probe > 1023
    let code_probe = 1023
  end
  if code_probe < 0
    let code_probe = 0
  end
  set code_probe = $&code_probe
  alterparam code = $code_probe
  reset
  tran 20p $tstop 0 50p

  * phase samples
  * A failed meas keeps the old edge, so edge is cleared before each one and
  * a sample without a later rise marks the run as failed.
  let phase = vector($last + 1)
  let index = 0
  while index <= $last
    let tsample = $tfirst + index*$tref + $tref/2
    let edge = 0
    meas tran edge when v(lo0)=0.9 rise=1 td=$&tsample
    if edge < tsample
      set failed = 1
    end
    let phase[index] = (edge - tsample)/$tring*360
    let index = index + 1
  end

  * free-running drift
  let f_expected = $f_trim + $slope*($code_probe - $code_trim)
  let expected   = -11520*(1 - 12.61*32/f_expected)

  * A sample wraps at one period of the running ring, not at 360 deg, so
  * differences of samples are unwrapped by that turn. With 360 a step across
  * the wrap was off by 1.8 deg at 2 MHz.
  let turn = 360*12.61*32/f_expected

  let drift   = 0
  let fastest = 0
  let slowest = 0
  let index   = 1
  while index <= $free
    let step  = phase[index] - phase[index - 1] - expected
    let step  = step - turn*floor((step + turn/2)/turn) + expected
    let drift = drift + step/$free
    if index eq 1 or step lt fastest
      let fastest = step
    end
    if index eq 1 or step gt slowest
      let slowest = step
    end
    echo "free-running step $&step deg"
    let index = index + 1
  end
  let f_probe = 12.61*32/(1 + drift/11520)
  echo "probe code $code_probe: free-running $&f_probe MHz, drift $&drift deg per reference period"
  if slowest - fastest gt 6
    echo "free-running steps differ by more than 6 deg, ring not settled"
    set failed = 1
  end

  * correction per injection
  let extreme  = 0
  let travel   = 0
  let largest  = 0
  let index    = $free + 1
  while index <= $last
    let correction = phase[index] - phase[index - 1] - drift
    let correction = correction - turn*floor((correction + turn/2)/turn)
    let injected   = phase[index - 1] + drift/2
    let injected   = injected - 360*floor(injected/360)
    let travel     = travel + drift + correction
    echo "injection phase $&injected deg: correction $&correction deg"
    if $direction*correction > $direction*extreme
      let extreme = correction
    end
    if abs(drift + correction) > largest
      let largest = abs(drift + correction)
    end
    let index = index + 1
  end

  * lock test on the last four samples, each unwrapped against the last
  let mean  = 0
  let index = $last - 3
  while index <= $last
    let error = phase[index] - phase[$last]
    let error = error - turn*floor((error + turn/2)/turn)
    let mean  = mean + error/4
    let index = index + 1
  end
  let spread = 0
  let index  = $last - 3
  while index <= $last
    let error = phase[index] - phase[$last]
    let error = error - turn*floor((error + turn/2)/turn) - mean
    if abs(error) > spread
      let spread = abs(error)
    end
    let index = index + 1
  end

  * edge of this run
  let hold = -drift
  if spread > 2
    let hold = extreme
    if abs(travel) < turn
      echo "neither locked nor slipped a whole turn, spread $&spread deg"
      set failed = 1
    end
    if largest > turn/2
      echo "a step of $&largest deg is too large to unwrap"
      set failed = 1
    end
  else
    echo "locked within $&spread deg"
  end
  let edge = $direction*12.61*32*hold/(11520 - hold)
  if $direction > 0
    set lock_up = $&edge
  else
    set lock_down = $&edge
  end
end

* lock range
let lock_up_mhz    = $lock_up
let lock_down_mhz  = $lock_down
let lock_range_mhz = lock_up_mhz
if lock_down_mhz < lock_up_mhz
  let lock_range_mhz = lock_down_mhz
end
if $failed > 0
  echo "lock range measure failed"
  let lock_up_mhz    = 0
  let lock_down_mhz  = 0
  let lock_range_mhz = 0
end
echo "lock_up_mhz = $&lock_up_mhz"
echo "lock_down_mhz = $&lock_down_mhz"
echo "lock_range_mhz = $&lock_range_mhz"

* run time for the CPU record
rusage everything
.endc

.end
