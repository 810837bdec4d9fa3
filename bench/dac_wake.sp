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
.param tsleep = 100n
.param ten    = 600n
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

* en, high through the operating point so that the lines start held at their
* running voltage, then low from tsleep to ten
ven      en_in      0     pwl(0 {vdd} {tsleep} {vdd} {tsleep+tedge} 0 {ten} 0 {ten+tedge} {vdd})

* code levels, set per run in the control loop from the level of vlevel
vlevel   level      0     {vdd}
rlevel   level      0     1meg
vt0      dac_t0_in  0     0
vt1      dac_t1_in  0     0
vt2      dac_t2_in  0     0
vt3      dac_t3_in  0     0
vt4      dac_t4_in  0     0
vt5      dac_t5_in  0     0
vt6      dac_t6_in  0     0
vt7      dac_t7_in  0     0
vt8      dac_t8_in  0     0
vt9      dac_t9_in  0     0
vt10     dac_t10_in 0     0
vt11     dac_t11_in 0     0
vt12     dac_t12_in 0     0
vt13     dac_t13_in 0     0
vt14     dac_t14_in 0     0
vb0      dac_b0_in  0     0
vb1      dac_b1_in  0     0
vb2      dac_b2_in  0     0
vb3      dac_b3_in  0     0
vb4      dac_b4_in  0     0
vb5      dac_b5_in  0     0

* input drivers
xbufen   en_in      vss vss vdd vdd en       sky130_fd_sc_hd__buf_1
xbuft0   dac_t0_in  vss vss vdd vdd dac_t0   sky130_fd_sc_hd__buf_1
xbuft1   dac_t1_in  vss vss vdd vdd dac_t1   sky130_fd_sc_hd__buf_1
xbuft2   dac_t2_in  vss vss vdd vdd dac_t2   sky130_fd_sc_hd__buf_1
xbuft3   dac_t3_in  vss vss vdd vdd dac_t3   sky130_fd_sc_hd__buf_1
xbuft4   dac_t4_in  vss vss vdd vdd dac_t4   sky130_fd_sc_hd__buf_1
xbuft5   dac_t5_in  vss vss vdd vdd dac_t5   sky130_fd_sc_hd__buf_1
xbuft6   dac_t6_in  vss vss vdd vdd dac_t6   sky130_fd_sc_hd__buf_1
xbuft7   dac_t7_in  vss vss vdd vdd dac_t7   sky130_fd_sc_hd__buf_1
xbuft8   dac_t8_in  vss vss vdd vdd dac_t8   sky130_fd_sc_hd__buf_1
xbuft9   dac_t9_in  vss vss vdd vdd dac_t9   sky130_fd_sc_hd__buf_1
xbuft10  dac_t10_in vss vss vdd vdd dac_t10  sky130_fd_sc_hd__buf_1
xbuft11  dac_t11_in vss vss vdd vdd dac_t11  sky130_fd_sc_hd__buf_1
xbuft12  dac_t12_in vss vss vdd vdd dac_t12  sky130_fd_sc_hd__buf_1
xbuft13  dac_t13_in vss vss vdd vdd dac_t13  sky130_fd_sc_hd__buf_1
xbuft14  dac_t14_in vss vss vdd vdd dac_t14  sky130_fd_sc_hd__buf_1
xbufb0   dac_b0_in  vss vss vdd vdd dac_b0   sky130_fd_sc_hd__buf_1
xbufb1   dac_b1_in  vss vss vdd vdd dac_b1   sky130_fd_sc_hd__buf_1
xbufb2   dac_b2_in  vss vss vdd vdd dac_b2   sky130_fd_sc_hd__buf_1
xbufb3   dac_b3_in  vss vss vdd vdd dac_b3   sky130_fd_sc_hd__buf_1
xbufb4   dac_b4_in  vss vss vdd vdd dac_b4   sky130_fd_sc_hd__buf_1
xbufb5   dac_b5_in  vss vss vdd vdd dac_b5   sky130_fd_sc_hd__buf_1

* ----------------------------------------------------------------------------
* DUT
* ----------------------------------------------------------------------------

xdac iref en dac_t0 dac_t1 dac_t2 dac_t3 dac_t4 dac_t5 dac_t6 dac_t7
+    dac_t8 dac_t9 dac_t10 dac_t11 dac_t12 dac_t13 dac_t14
+    dac_b0 dac_b1 dac_b2 dac_b3 dac_b4 dac_b5 vbp vbn vdd vss starve_dac

* ----------------------------------------------------------------------------
* Load
* ----------------------------------------------------------------------------

.include starve_load.inc

* ----------------------------------------------------------------------------
* Control
* ----------------------------------------------------------------------------

.control
set num_threads=1

* Wake from sleep at four codes, then power-up with en high at code 512.
* Each wake follows 0.5 us of sleep from the running state, so the lines
* start held.
* The tail is the peak-to-peak Iout from 1.5 to 2.5 us after en, the span
* in which the locked ring must hold its phase. The drift is the change of
* Iout from the first SAR window, 1.27 us after en, to the end of the run.
compose codes values 448 475 512 1023 512
let vhigh = @vlevel[dc]
let run = 0
while run < 5
  * power-up runs longer, to read the drift against a settled end, and
  * reset discards altered values, so the code is set after it
  let tstop = 3.2u
  if run = 4
    alterparam vstart = 0
    alterparam tsleep = 10u
    alterparam ten    = 11u
    alterparam tedge  = 20n
    reset
    let tstop = 4.2u
  end

  let code   = codes[run]
  let therm  = floor(code/64)
  let binary = code - 64*therm
  let j = 0
  while j < 15
    let level = vhigh*(j lt therm)
    alter vt$&j dc = $&level
    let j = j + 1
  end
  let j = 0
  while j < 6
    let level = vhigh*(floor(binary/2^j) - 2*floor(binary/2^(j+1)))
    alter vb$&j dc = $&level
    let j = j + 1
  end

  * reset drops the save list, so it is given again each run
  save en vdd vbn vbp @m.xdac.xmndiode0.msky130_fd_pr__nfet_01v8[id] @m.xdac.xmndiode1.msky130_fd_pr__nfet_01v8[id]
  tran 0.5n $&tstop
  let iout  = @m.xdac.xmndiode0.msky130_fd_pr__nfet_01v8[id] + @m.xdac.xmndiode1.msky130_fd_pr__nfet_01v8[id]
  let vhalf = 0.5*v(vdd)[length(v(vdd))-1]

  * en edge and final current
  let t_en = -1
  meas tran t_en when v(en)=vhalf rise=1
  let t_sar  = t_en + 1.27u
  let t_from = t_en + 1.5u
  let t_to   = t_en + 2.5u
  let t_end  = tstop - 0.1u
  let ifinal = -1
  let isar   = -1
  let tail   = -1
  meas tran ifinal avg iout from=$&t_end to=$&tstop
  meas tran isar   find iout at=$&t_sar
  meas tran tail   pp iout from=$&t_from to=$&t_to

  * last exit from the 1 % and 0.1 % bands
  let err1  = abs(iout - ifinal) - 0.01*ifinal
  let err01 = abs(iout - ifinal) - 0.001*ifinal
  let t1  = -1
  let t01 = -1
  meas tran t1  when err1=0  fall=last
  meas tran t01 when err01=0 fall=last

  * ring lines against their final voltage, largest from en to inj_en
  * (634 ns after en) and at inj_en
  let t_inj = t_en + 634n
  let vbn_final = -1
  let vbp_final = -1
  meas tran vbn_final avg v(vbn) from=$&t_end to=$&tstop
  meas tran vbp_final avg v(vbp) from=$&t_end to=$&tstop
  let vbn_err = v(vbn) - vbn_final
  let vbp_err = v(vbp) - vbp_final
  let vbn_inj = -1
  let vbp_inj = -1
  let vbn_peak = -1
  let vbp_peak = -1
  meas tran vbn_inj  find vbn_err at=$&t_inj
  meas tran vbp_inj  find vbp_err at=$&t_inj
  let vbn_abs = abs(vbn_err)
  let vbp_abs = abs(vbp_err)
  meas tran vbn_peak max vbn_abs from=$&t_en to=$&t_inj
  meas tran vbp_peak max vbp_abs from=$&t_en to=$&t_inj

  let settle_1pct    = 1e6*(t1 - t_en)
  let settle_0p1pct  = 1e6*(t01 - t_en)
  let final_ua       = 1e6*ifinal
  let tail_na        = 1e9*tail
  let drift_pct      = 100*(ifinal - isar)/ifinal
  let code_label     = code
  let vbn_inj_mv     = 1e3*vbn_inj
  let vbp_inj_mv     = 1e3*vbp_inj
  let vbn_peak_mv    = 1e3*vbn_peak
  let vbp_peak_mv    = 1e3*vbp_peak
  if run < 4
    echo iout_final_ua_code$&code_label = $&final_ua
    echo wake_1pct_us_code$&code_label = $&settle_1pct
    echo wake_0p1pct_us_code$&code_label = $&settle_0p1pct
    echo tail_na_code$&code_label = $&tail_na
    echo wake_drift_pct_code$&code_label = $&drift_pct
    echo vbn_peak_mv_code$&code_label = $&vbn_peak_mv
    echo vbp_peak_mv_code$&code_label = $&vbp_peak_mv
    echo vbn_inj_mv_code$&code_label = $&vbn_inj_mv
    echo vbp_inj_mv_code$&code_label = $&vbp_inj_mv
  else
    echo powerup_iout_final_ua = $&final_ua
    echo powerup_1pct_us = $&settle_1pct
    echo powerup_0p1pct_us = $&settle_0p1pct
    echo powerup_drift_pct = $&drift_pct
    echo powerup_vbn_inj_mv = $&vbn_inj_mv
    echo powerup_vbp_inj_mv = $&vbp_inj_mv
  end
  let run = run + 1
end

* run time for the CPU record
rusage everything
.endc

.end
