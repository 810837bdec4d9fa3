dac_wake starve_dac wake from sleep and power-up into the ring gate load
* ============================================================================
* dac_wake.sp  Wake and power-up settling of starve_dac
* ============================================================================

* ----------------------------------------------------------------------------
* Include
* ----------------------------------------------------------------------------

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../ip/starve_dac.sp

* ----------------------------------------------------------------------------
* Parameters
* ----------------------------------------------------------------------------

.param vdd    = 1.8
.param iref   = 10u
.param vstart = {vdd}
.param ten    = 200n
.param tedge  = 0.2n

* ----------------------------------------------------------------------------
* Sources
* ----------------------------------------------------------------------------

* vstart = 0 turns the run into a power-up with en already high
vdd      vdd        0     pwl(0 {vstart} 20n {vdd})
vss      vss        0     0

* off-chip reference with its output resistance
iref     vdd        iref  {iref}
rref     vdd        iref  10meg

* en and code 512
ven      en_in      0     pwl(0 0 {ten} 0 {ten+tedge} {vdd})
vhigh    high_in    0     {vdd}
vlow     low_in     0     0

* input drivers
xbufen   en_in      vss vss vdd vdd en       sky130_fd_sc_hd__buf_1
xbufhi   high_in    vss vss vdd vdd code_hi  sky130_fd_sc_hd__buf_1
xbuflo   low_in     vss vss vdd vdd code_lo  sky130_fd_sc_hd__buf_1

* ----------------------------------------------------------------------------
* DUT
* ----------------------------------------------------------------------------

xdac iref en code_hi code_hi code_hi code_hi code_hi code_hi code_hi code_hi
+    code_lo code_lo code_lo code_lo code_lo code_lo code_lo
+    code_lo code_lo code_lo code_lo code_lo code_lo vbp vbn vdd vss starve_dac

* ----------------------------------------------------------------------------
* Load
* ----------------------------------------------------------------------------

* starve gates of the four ring cells, channels tied to their own rail
xloadn0  vss vbn vss vss sky130_fd_pr__nfet_01v8 w=33    l=1.5 ad=9.57  as=9.57  pd=66.58 ps=66.58
xloadn1  vss vbn vss vss sky130_fd_pr__nfet_01v8 w=33    l=1.5 ad=9.57  as=9.57  pd=66.58 ps=66.58
xloadn2  vss vbn vss vss sky130_fd_pr__nfet_01v8 w=33    l=1.5 ad=9.57  as=9.57  pd=66.58 ps=66.58
xloadn3  vss vbn vss vss sky130_fd_pr__nfet_01v8 w=33    l=1.5 ad=9.57  as=9.57  pd=66.58 ps=66.58
xloadp0  vdd vbp vdd vdd sky130_fd_pr__pfet_01v8 w=66    l=1.5 ad=19.14 as=19.14 pd=133.6 ps=133.6
xloadp1  vdd vbp vdd vdd sky130_fd_pr__pfet_01v8 w=66    l=1.5 ad=19.14 as=19.14 pd=133.6 ps=133.6
xloadp2  vdd vbp vdd vdd sky130_fd_pr__pfet_01v8 w=66    l=1.5 ad=19.14 as=19.14 pd=133.6 ps=133.6
xloadp3  vdd vbp vdd vdd sky130_fd_pr__pfet_01v8 w=66    l=1.5 ad=19.14 as=19.14 pd=133.6 ps=133.6

* ----------------------------------------------------------------------------
* Control
* ----------------------------------------------------------------------------

.control
set num_threads=1

* wake from sleep, then power-up with en high
let run = 0
while run < 2
  if run = 1
    alterparam vstart = 0
    alterparam ten    = 1p
    alterparam tedge  = 20n
    reset
  end

  * reset drops the save list, so it is given again each run
  save en vdd @m.xdac.xmndiode0.msky130_fd_pr__nfet_01v8[id] @m.xdac.xmndiode1.msky130_fd_pr__nfet_01v8[id]
  tran 0.5n 4.2u
  let iout = @m.xdac.xmndiode0.msky130_fd_pr__nfet_01v8[id] + @m.xdac.xmndiode1.msky130_fd_pr__nfet_01v8[id]
  let vhalf = 0.5*v(vdd)[length(v(vdd))-1]

  * en edge and final current
  let t_en = -1
  let ifinal = -1
  meas tran t_en when v(en)=vhalf rise=1
  meas tran ifinal avg iout from=4.0u to=4.2u

  * last exit from the 1 % and 0.1 % bands
  let err1  = abs(iout - ifinal) - 0.01*ifinal
  let err01 = abs(iout - ifinal) - 0.001*ifinal
  let t1  = -1
  let t01 = -1
  meas tran t1  when err1=0  fall=last
  meas tran t01 when err01=0 fall=last

  let iout_final_ua  = 1e6*ifinal
  let wake_1pct_us   = 1e6*(t1 - t_en)
  let wake_0p1pct_us = 1e6*(t01 - t_en)
  if run = 0
    echo wake from sleep
  else
    echo power-up with en high
  end
  print iout_final_ua wake_1pct_us wake_0p1pct_us
  let run = run + 1
end
.endc

.end
