dac_dc starve_dac static transfer at codes 0, 512, 1023 and the major carries
* ============================================================================
* dac_dc.sp  Static transfer and carry steps of starve_dac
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

.param vdd  = 1.8
.param iref = 10u

* ----------------------------------------------------------------------------
* Sources
* ----------------------------------------------------------------------------

vdd      vdd   0     {vdd}

* senses the DAC's own supply current
vdac     vdd   vdd_dac 0

* off-chip reference with its output resistance
iref     vdd   iref  {iref}
rref     vdd   iref  10meg

* code levels, set per code in the control loop
ven      en_in   0   {vdd}
vt0      dac_t0_in 0   0
vt1      dac_t1_in 0   0
vt2      dac_t2_in 0   0
vt3      dac_t3_in 0   0
vt4      dac_t4_in 0   0
vt5      dac_t5_in 0   0
vt6      dac_t6_in 0   0
vt7      dac_t7_in 0   0
vt8      dac_t8_in 0   0
vt9      dac_t9_in 0   0
vt10     dac_t10_in 0   0
vt11     dac_t11_in 0   0
vt12     dac_t12_in 0   0
vt13     dac_t13_in 0   0
vt14     dac_t14_in 0   0
vb0      dac_b0_in 0   0
vb1      dac_b1_in 0   0
vb2      dac_b2_in 0   0
vb3      dac_b3_in 0   0
vb4      dac_b4_in 0   0
vb5      dac_b5_in 0   0

* input drivers
xbufen   en_in   vss vss vdd vdd en   sky130_fd_sc_hd__buf_1
xbuft0    dac_t0_in vss vss vdd vdd dac_t0   sky130_fd_sc_hd__buf_1
xbuft1    dac_t1_in vss vss vdd vdd dac_t1   sky130_fd_sc_hd__buf_1
xbuft2    dac_t2_in vss vss vdd vdd dac_t2   sky130_fd_sc_hd__buf_1
xbuft3    dac_t3_in vss vss vdd vdd dac_t3   sky130_fd_sc_hd__buf_1
xbuft4    dac_t4_in vss vss vdd vdd dac_t4   sky130_fd_sc_hd__buf_1
xbuft5    dac_t5_in vss vss vdd vdd dac_t5   sky130_fd_sc_hd__buf_1
xbuft6    dac_t6_in vss vss vdd vdd dac_t6   sky130_fd_sc_hd__buf_1
xbuft7    dac_t7_in vss vss vdd vdd dac_t7   sky130_fd_sc_hd__buf_1
xbuft8    dac_t8_in vss vss vdd vdd dac_t8   sky130_fd_sc_hd__buf_1
xbuft9    dac_t9_in vss vss vdd vdd dac_t9   sky130_fd_sc_hd__buf_1
xbuft10   dac_t10_in vss vss vdd vdd dac_t10  sky130_fd_sc_hd__buf_1
xbuft11   dac_t11_in vss vss vdd vdd dac_t11  sky130_fd_sc_hd__buf_1
xbuft12   dac_t12_in vss vss vdd vdd dac_t12  sky130_fd_sc_hd__buf_1
xbuft13   dac_t13_in vss vss vdd vdd dac_t13  sky130_fd_sc_hd__buf_1
xbuft14   dac_t14_in vss vss vdd vdd dac_t14  sky130_fd_sc_hd__buf_1
xbufb0    dac_b0_in vss vss vdd vdd dac_b0   sky130_fd_sc_hd__buf_1
xbufb1    dac_b1_in vss vss vdd vdd dac_b1   sky130_fd_sc_hd__buf_1
xbufb2    dac_b2_in vss vss vdd vdd dac_b2   sky130_fd_sc_hd__buf_1
xbufb3    dac_b3_in vss vss vdd vdd dac_b3   sky130_fd_sc_hd__buf_1
xbufb4    dac_b4_in vss vss vdd vdd dac_b4   sky130_fd_sc_hd__buf_1
xbufb5    dac_b5_in vss vss vdd vdd dac_b5   sky130_fd_sc_hd__buf_1
vss      vss   0     0

* ----------------------------------------------------------------------------
* DUT
* ----------------------------------------------------------------------------

xdac iref en dac_t0 dac_t1 dac_t2 dac_t3 dac_t4 dac_t5 dac_t6 dac_t7 dac_t8 dac_t9 dac_t10 dac_t11 dac_t12 dac_t13 dac_t14
+    dac_b0 dac_b1 dac_b2 dac_b3 dac_b4 dac_b5 vbp vbn vdd_dac vss starve_dac

* ----------------------------------------------------------------------------
* Load
* ----------------------------------------------------------------------------

.include starve_load.inc

* ----------------------------------------------------------------------------
* Control
* ----------------------------------------------------------------------------

.control
set num_threads=1
save vdd#branch vdac#branch vbn vbp

* Ring slope for the carry steps in MHz: above the largest that the dac
* bench measured on the extracted core at tt, ss and ff (14.6, 13.7 and
* 15.6 MHz per uA of DAC output, 2026-12-22), so a step is never read
* smaller than the ring makes it.
let mhz_per_ua = 16.0

* codes 0, 512, 1023, then 64k-1 and 64k for k = 1 to 15
let codes = vector(33)
let codes[1] = 512
let codes[2] = 1023
let k = 1
while k <= 15
  let codes[2*k+1] = 64*k - 1
  let codes[2*k+2] = 64*k
  let k = k + 1
end
let iout  = vector(33)
let power = vector(33)
let vhigh = @vdd[dc]

let n = 0
while n < 33
  let code   = codes[n]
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
  op
  let iout[n]  = @m.xdac.xmndiode0.msky130_fd_pr__nfet_01v8[id] + @m.xdac.xmndiode1.msky130_fd_pr__nfet_01v8[id]
  let power[n] = -vhigh*i(vdd)
  let n = n + 1
end

* sleep, with iref still driven
alter ven dc = 0
op
let sleep_current_na = 1e9*i(vdac)
let sleep_vbn_mv     = 1e3*v(vbn)
let sleep_vbp_mv     = 1e3*v(vbp)
alter ven dc = $&vhigh

* figures
let lsb = (iout[2] - iout[0])/1023
let steps = vector(15)
let k = 1
while k <= 15
  let steps[k-1] = (iout[2*k+2] - iout[2*k+1])/lsb
  let k = k + 1
end
let iout_code0_ua    = iout[0]*1e6
let iout_code512_ua  = iout[1]*1e6
let iout_code1023_ua = iout[2]*1e6
let lsb_na           = lsb*1e9
let step_min_lsb     = vecmin(steps)
let step_max_lsb     = vecmax(steps)
let step_min_mhz     = step_min_lsb*lsb*1e6*mhz_per_ua
let step_max_mhz     = step_max_lsb*lsb*1e6*mhz_per_ua
let power_code512_uw = power[1]*1e6
let power_code1023_uw = power[2]*1e6
print iout_code0_ua iout_code512_ua iout_code1023_ua lsb_na
print step_min_lsb step_max_lsb step_min_mhz step_max_mhz
print power_code512_uw power_code1023_uw
print sleep_current_na sleep_vbn_mv sleep_vbp_mv
let k = 1
while k <= 15
  let below = iout[2*k+1]*1e6
  let above = iout[2*k+2]*1e6
  let step  = steps[k-1]
  echo carry $&k iout_below_ua = $&below iout_above_ua = $&above step_lsb = $&step
  let k = k + 1
end

* run time for the CPU record
rusage everything
.endc

.end
