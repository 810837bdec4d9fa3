dac_loop starve_dac bias loop gain, phase margin and wake step
* ============================================================================
* dac_loop.sp  Stability of the starve_dac source gate loop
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

.param vdd   = 1.8
.param iref  = 10u
.param ten   = 100n
.param tedge = 0.2n

* ----------------------------------------------------------------------------
* Sources
* ----------------------------------------------------------------------------

vdd      vdd        0     {vdd}
vss      vss        0     0

* off-chip reference with its output resistance
iref     vdd        iref  {iref}
rref     vdd        iref  10meg

* en held high for the loop gain, stepped for the wake
ven      en_in      0     dc {vdd} pwl(0 0 {ten} 0 {ten+tedge} {vdd})
vhigh    high_in    0     {vdd}
vlow     low_in     0     0

* input drivers
xbufen   en_in      vss vss vdd vdd en       sky130_fd_sc_hd__buf_1
xbufhi   high_in    vss vss vdd vdd code_hi  sky130_fd_sc_hd__buf_1
xbuflo   low_in     vss vss vdd vdd code_lo  sky130_fd_sc_hd__buf_1

* Test currents into the two nodes that the loop passes through, the
* replica drain vrep and the source gate line vpb. Both are inside the
* cell, so no series source can be placed in the loop.
iinjrep  0          xdac.vrep  dc 0 ac 0
iinjpb   0          xdac.vpb   dc 0 ac 0

* ----------------------------------------------------------------------------
* DUT
* ----------------------------------------------------------------------------

* code 512
xdac iref en code_hi code_hi code_hi code_hi code_hi code_hi code_hi code_hi
+    code_lo code_lo code_lo code_lo code_lo code_lo code_lo
+    code_lo code_lo code_lo code_lo code_lo code_lo vbp vbn vdd vss starve_dac

* ----------------------------------------------------------------------------
* Load
* ----------------------------------------------------------------------------

.include starve_load.inc

* ----------------------------------------------------------------------------
* Control
* ----------------------------------------------------------------------------

* The loop runs from vrep through the follower to vpb and back through the
* replica. With the loop reduced to these two nodes (admittances Y11, Y12,
* Y21, Y22), a current into vrep alone gives H1 = v(vpb)/v(vrep) = -Y21/Y22
* and a current into vpb alone gives H2 = v(vrep)/v(vpb) = -Y12/Y11. The
* loop gain is T = -H1*H2, and 1 + T is zero exactly at the closed-loop
* poles, so its crossing gives the phase margin as a break would.
.control
set num_threads=1
save en xdac.vrep xdac.vpb

* loop gain
op
alter @iinjrep[acmag] = 1
alter @iinjpb[acmag]  = 0
ac dec 40 1 1g
let h1 = v(xdac.vpb)/v(xdac.vrep)
setplot const
alter @iinjrep[acmag] = 0
alter @iinjpb[acmag]  = 1
ac dec 40 1 1g
let h2 = v(xdac.vrep)/v(xdac.vpb)
let loop_gain  = -ac1.h1*h2
let gain_db    = db(loop_gain)
let phase_deg  = 180/pi*cph(loop_gain)
let dc_gain_db = gain_db[0]
let f_unity   = -1
let phase_cross = -1
meas ac f_unity     when gain_db=0 fall=last
meas ac phase_cross find phase_deg at=f_unity
let unity_gain_mhz   = f_unity/1e6
let phase_margin_deg = 180 + phase_cross
print dc_gain_db unity_gain_mhz phase_margin_deg

* Wake step as a cross-check. A margin above 60 deg leaves vpb with no
* visible overshoot, 45 deg with about 20 % in a two-pole loop.
alter @iinjrep[acmag] = 0
alter @iinjpb[acmag]  = 0
tran 0.5n 1.2u
let t_en = -1
let vpb_final = -1
let vpb_peak  = -1
meas tran t_en when v(en)=0.9 rise=1
meas tran vpb_final avg v(xdac.vpb) from=1.1u to=1.2u
meas tran vpb_peak  max v(xdac.vpb) from=$&t_en to=1.2u
let vpb_start = v(xdac.vpb)[0]
let overshoot_pct = 100*(vpb_peak - vpb_final)/(vpb_final - vpb_start)
print vpb_final overshoot_pct

* run time for the CPU record
rusage everything
.endc

.end
