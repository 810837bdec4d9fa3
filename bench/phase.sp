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
.include ../ip/prescaler.sp
.include ../ip/tap_dummy.sp
.include ../ip/ilro8.sp
.include pa_slice.sp

.param vdd = 1.8
.include harness.inc
.include controls.inc
.include code.inc

* Ring started from one side of the twist, injection off


.ic v(xdut.ph0)=0 v(xdut.ph4)={vdd}

* ----------------------------------------------------------------------------
* Control
* ----------------------------------------------------------------------------
* One mismatch sample: trimmed, then locked from 1.5 reference periods in,
* and measured over the 10th whole reference period. Each phase's time is the
* mean of its 32 rising crossings at mid-supply in that period, so the
* sawtooth and the disturbed injected cycle are averaged as the transmitter
* sees them. A step is the time from phase k to phase k+1 in degrees of the
* locked period, and dev_ms_deg2 is the mean of (step - 45)^2 over the eight.
.control
set num_threads=1
save lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7
+    xdut.ph0 xdut.ph1 xdut.ph2 xdut.ph3 xdut.ph4 xdut.ph5 xdut.ph6 xdut.ph7
set trim_from = 60n
set trim_stop = 170n
.include trim.inc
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

meas tran anchor when v(lo0)=$&middle rise=1 td=$&from
let first_pass = 1
foreach node lo xdut.ph
  let mean0 = 0
  let mean1 = 0
  let mean2 = 0
  let mean3 = 0
  let mean4 = 0
  let mean5 = 0
  let mean6 = 0
  let mean7 = 0
  foreach k 0 1 2 3 4 5 6 7
    let start = anchor + ($k/8 - 1/16)*tring
    let sum = 0
    let n = 1
    while n <= 32
      meas tran edge when v($node$k)=$&middle rise=$&n td=$&start
      let sum = sum + edge
      let n = n + 1
    end
    let mean$k = sum/32
  end
  let squares = 0
  let worst = 0
  let step0 = (mean1 - mean0)/tring*360
  let step1 = (mean2 - mean1)/tring*360
  let step2 = (mean3 - mean2)/tring*360
  let step3 = (mean4 - mean3)/tring*360
  let step4 = (mean5 - mean4)/tring*360
  let step5 = (mean6 - mean5)/tring*360
  let step6 = (mean7 - mean6)/tring*360
  let step7 = (mean0 - mean7 + tring)/tring*360
  foreach k 0 1 2 3 4 5 6 7
    let squares = squares + (step$k - 45)^2
    if abs(step$k - 45) > abs(worst)
      let worst = step$k - 45
    end
  end
  let dev_ms = squares/8
  if first_pass = 1
    echo "dev_ms_deg2 = $&dev_ms"
    echo "worst_step_deg = $&worst"
  else
    echo "ph_dev_ms_deg2 = $&dev_ms"
    echo "ph_worst_step_deg = $&worst"
  end
  let first_pass = 0
end
echo "trimmed_code = $code_trim"

* run time for the CPU record
rusage everything
.endc

.end
