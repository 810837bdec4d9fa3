* ilro8 ring core step symmetry, free-running near 403.5 MHz
* ============================================================================
* ring.sp  Adjacent-phase steps of ring_core alone
* ============================================================================

* ----------------------------------------------------------------------------
* Include
* ----------------------------------------------------------------------------
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../ip/delay_cell.sp
.include ../ip/phase_net.sp
.include ../ip/ring_core.sp
.include ../ip/phase_buffer.sp
.include ../ip/tap_dummy.sp
.include pa_slice.sp

* ----------------------------------------------------------------------------
* Parameters
* ----------------------------------------------------------------------------
.param vdd    = 1.8
.param ibias  = 21u

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
* ring and bias on vdd, buffers on vddb, tap loads on vddd, PA slices apart
vvdd   vdd   0 {vdd}
vvddb  vddb  0 {vdd}
vvddd  vddd  0 {vdd}
vvddpa vddpa 0 {vdd}

* ----------------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------------
* The diodes and mirror are copies of the ring bias diodes at the end of
* starve_dac (xmndiode0/1, xmnmirror0/1, xmpdiode), so the cells see the
* same gate voltages for a given DAC output. ibias stands for that output.
iset       vdd vbn {ibias}
xmndiode0  vbn vbn 0   0   sky130_fd_pr__nfet_01v8 w=9   l=3   ad=2.61  as=2.61  pd=18.58 ps=18.58
xmndiode1  vbn vbn 0   0   sky130_fd_pr__nfet_01v8 w=9   l=3   ad=2.61  as=2.61  pd=18.58 ps=18.58
xmnmirror0 vbp vbn 0   0   sky130_fd_pr__nfet_01v8 w=18  l=3   ad=5.22  as=5.22  pd=36.58 ps=36.58
xmnmirror1 vbp vbn 0   0   sky130_fd_pr__nfet_01v8 w=18  l=3   ad=5.22  as=5.22  pd=36.58 ps=36.58
xmpdiode   vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=72  l=3   ad=20.88 as=20.88 pd=144.58 ps=144.58

* ----------------------------------------------------------------------------
* Ring
* ----------------------------------------------------------------------------
* Injection off, with injp on ground and injn on vdd as in cells 1 to 3.
xring ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vbp vbn vdd 0 0 vdd vdd 0 ring_core

* ----------------------------------------------------------------------------
* Loads
* ----------------------------------------------------------------------------
xbuf0 ph0 lo0 tap0 vddb 0 phase_buffer
xbuf1 ph1 lo1 tap1 vddb 0 phase_buffer
xbuf2 ph2 lo2 tap2 vddb 0 phase_buffer
xbuf3 ph3 lo3 tap3 vddb 0 phase_buffer
xbuf4 ph4 lo4 tap4 vddb 0 phase_buffer
xbuf5 ph5 lo5 tap5 vddb 0 phase_buffer
xbuf6 ph6 lo6 tap6 vddb 0 phase_buffer
xbuf7 ph7 lo7 tap7 vddb 0 phase_buffer

xtap0 tap0 vddd 0 tap_dummy
xtap1 tap1 vddd 0 tap_dummy
xtap2 tap2 vddd 0 tap_dummy
xtap3 tap3 vddd 0 tap_dummy
xtap4 tap4 vddd 0 tap_dummy
xtap5 tap5 vddd 0 tap_dummy
xtap6 tap6 vddd 0 tap_dummy
xtap7 tap7 vddd 0 tap_dummy

xpa0 lo0 vddpa 0 pa_slice
xpa1 lo1 vddpa 0 pa_slice
xpa2 lo2 vddpa 0 pa_slice
xpa3 lo3 vddpa 0 pa_slice
xpa4 lo4 vddpa 0 pa_slice
xpa5 lo5 vddpa 0 pa_slice
xpa6 lo6 vddpa 0 pa_slice
xpa7 lo7 vddpa 0 pa_slice

* Ring started from one side of the twist
.ic v(ph0)=0 v(ph4)={vdd}

* ----------------------------------------------------------------------------
* Control
* ----------------------------------------------------------------------------
* Two free-running runs set ibias by one secant step to 403.52 MHz, each
* read over 10 ph0 cycles from 200 ns, after the start-up kick on vbp and
* vbn has settled, so a ring that starts as slow as 170 MHz is still read.
* A third run at the trimmed current gives the steps.
* Each phase's time is the mean of its 32 rising crossings at mid-supply
* from a common anchor, and a step is the time from one phase to the next
* in degrees of the period. step_error_deg is the largest |step - 45|.
* Every run limits the step to 20 ps, because the schematic ring, which is
* symmetric, then reads about 0.01 deg where 50 ps read up to 0.04 deg.
.control
set num_threads=1
save vdd ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7
set numdgt = 10
set target = 403.52
set trim_from = 200n
set trim_stop = 260n
set bad = 0

* first trim point
set ibias_one = 21e-6
alterparam ibias = $ibias_one
reset
tran 20p $trim_stop 0 20p
meas tran supply find v(vdd) at=$trim_from
let middle = supply/2
let trim_a = 0
let trim_b = 0
meas tran trim_a when v(ph0)=$&middle rise=1  td=$trim_from
meas tran trim_b when v(ph0)=$&middle rise=11 td=$trim_from
if trim_b le trim_a
  set bad = 1
  let trim_b = trim_a + 1
end
let f_one = 10e-6/(trim_b - trim_a)
set f_one = $&f_one

* second trim point, 14 MHz per uA being the slope at tt
let ibias_two = $ibias_one + ($target - f_one)/14*1e-6
set ibias_two = $&ibias_two
alterparam ibias = $ibias_two
reset
tran 20p $trim_stop 0 20p
meas tran supply find v(vdd) at=$trim_from
let middle = supply/2
let trim_a = 0
let trim_b = 0
meas tran trim_a when v(ph0)=$&middle rise=1  td=$trim_from
meas tran trim_b when v(ph0)=$&middle rise=11 td=$trim_from
if trim_b le trim_a
  set bad = 1
  let trim_b = trim_a + 1
end
let f_two = 10e-6/(trim_b - trim_a)
let slope = (f_two - $f_one)/($ibias_two - $ibias_one)
let ibias_trim = $ibias_two + ($target - f_two)/slope
set ibias_trim = $&ibias_trim
echo "trim $f_one MHz at $ibias_one A, $&f_two MHz at $ibias_two A, to $ibias_trim A"

* measured run
alterparam ibias = $ibias_trim
reset
tran 20p 300n 0 20p
meas tran supply find v(vdd) at=$trim_from
let middle = supply/2
let anchor = 0
let last = 0
meas tran anchor when v(ph0)=$&middle rise=1  td=$trim_from
meas tran last   when v(ph0)=$&middle rise=33 td=$trim_from
if last le anchor
  set bad = 1
  let last = anchor + 1
end
let tring = (last - anchor)/32

* Rising edges come in the order ph0, ph1, ... ph7 and back to ph0 one
* period later (read from the waveforms at tt), so phase k rises k/8 of a
* period after ph0 and is searched for from 1/16 of a period before that.
foreach k 0 1 2 3 4 5 6 7
  let start = anchor + ($k/8 - 1/16)*tring
  let sum = 0
  let n = 1
  while n le 32
    let edge = 0
    meas tran edge when v(ph$k)=$&middle rise=$&n td=$&start
    if edge le start
      set bad = 1
    end
    let sum = sum + edge
    let n = n + 1
  end
  let mean$k = sum/32
end

let step0 = (mean1 - mean0)/tring*360
let step1 = (mean2 - mean1)/tring*360
let step2 = (mean3 - mean2)/tring*360
let step3 = (mean4 - mean3)/tring*360
let step4 = (mean5 - mean4)/tring*360
let step5 = (mean6 - mean5)/tring*360
let step6 = (mean7 - mean6)/tring*360
let step7 = (mean0 + tring - mean7)/tring*360
echo "step0_deg = $&step0"
echo "step1_deg = $&step1"
echo "step2_deg = $&step2"
echo "step3_deg = $&step3"
echo "step4_deg = $&step4"
echo "step5_deg = $&step5"
echo "step6_deg = $&step6"
echo "step7_deg = $&step7"
let worst = 0
foreach k 0 1 2 3 4 5 6 7
  if abs(step$k - 45) gt worst
    let worst = abs(step$k - 45)
  end
end

let f_ring = 1e-6/tring
echo "f_ring_mhz = $&f_ring"
if $bad eq 0
  echo "step_error_deg = $&worst"
else
  echo "ring measure failed, no step_error_deg"
end

* run time for the CPU record
rusage everything
.endc

.end
