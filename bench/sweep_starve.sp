* ilro8 ring frequency and swing against starve current
* ============================================================================
* sweep_starve.sp  Ring frequency and swing against starve current
* ============================================================================

* ----------------------------------------------------------------------------
* Include
* ----------------------------------------------------------------------------
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../ip/delay_cell.sp
.include ../ip/phase_net.sp
.include ../ip/phase_buffer.sp
.include pa_slice.sp

* ----------------------------------------------------------------------------
* Parameters
* ----------------------------------------------------------------------------
.param vdd      = 1.8
.param istarve  = 25u

* ----------------------------------------------------------------------------
* Sources
* ----------------------------------------------------------------------------
vdda vdda 0 {vdd}
vddb vddb 0 {vdd}

* Swept current, into the same diode pair that terminates starve_dac, so the
* ring sees the bias it will see from the DAC at 6.5x the swept value.
iset vdda vbn {istarve}
xdn0 vbn vbn 0    0    sky130_fd_pr__nfet_01v8 w=9   l=3   ad=2.61  as=2.61  pd=18.58 ps=18.58
xdn1 vbn vbn 0    0    sky130_fd_pr__nfet_01v8 w=9   l=3   ad=2.61  as=2.61  pd=18.58 ps=18.58
xmm0 vbp vbn 0    0    sky130_fd_pr__nfet_01v8 w=18  l=3   ad=5.22  as=5.22  pd=36.58 ps=36.58
xmm1 vbp vbn 0    0    sky130_fd_pr__nfet_01v8 w=18  l=3   ad=5.22  as=5.22  pd=36.58 ps=36.58
xdp  vbp vbp vdda vdda sky130_fd_pr__pfet_01v8 w=72  l=3   ad=20.88 as=20.88 pd=144.58 ps=144.58

* ----------------------------------------------------------------------------
* Ring
* The network line is deleted by the make target for the run without it.
* ----------------------------------------------------------------------------
xcell0 ph7 ph3 ph0 ph4 vbp vbn vdda 0 0    vdda vdda 0 delay_cell
xcell1 ph0 ph4 ph1 ph5 vbp vbn vdda 0 0    vdda vdda 0 delay_cell
xcell2 ph1 ph5 ph2 ph6 vbp vbn vdda 0 0    vdda vdda 0 delay_cell
xcell3 ph2 ph6 ph3 ph7 vbp vbn vdda 0 0    vdda vdda 0 delay_cell
xnet ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 0 phase_net
cw0 ph0 0 4f
cw1 ph1 0 4f
cw2 ph2 0 4f
cw3 ph3 0 4f
cw4 ph4 0 4f
cw5 ph5 0 4f
cw6 ph6 0 4f
cw7 ph7 0 4f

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
xpa0 lo0 vddb 0 pa_slice
xpa1 lo1 vddb 0 pa_slice
xpa2 lo2 vddb 0 pa_slice
xpa3 lo3 vddb 0 pa_slice
xpa4 lo4 vddb 0 pa_slice
xpa5 lo5 vddb 0 pa_slice
xpa6 lo6 vddb 0 pa_slice
xpa7 lo7 vddb 0 pa_slice
ctap0 tap0 0 3f
ctap1 tap1 0 3f
ctap2 tap2 0 3f
ctap3 tap3 0 3f
ctap4 tap4 0 3f
ctap5 tap5 0 3f
ctap6 tap6 0 3f
ctap7 tap7 0 3f

.ic v(ph0)=0 v(ph4)={vdd}

* ----------------------------------------------------------------------------
* Control
* ----------------------------------------------------------------------------
.control
set num_threads=1
save ph0 vdda#branch
compose currents values 21u 24u 27u 30u 33u 36u 40u
let index = 0
while index < length(currents)
  let current = currents[index]
  alterparam istarve = $&current
  reset
  tran 5p 280n uic
  let first = 0
  let last  = 0
  meas tran first when v(ph0)=0.9 rise=1 td=200n
  meas tran last  when v(ph0)=0.9 rise=11 td=200n
  meas tran high  max v(ph0) from=200n to=280n
  meas tran low   min v(ph0) from=200n to=280n
  meas tran idd   avg vdda#branch from=200n to=280n
  let starve_ua = current*6.5e6
  let swing_v   = high-low
  let ring_ua   = -idd*1e6
  if last gt first
    let f_mhz = 10/(last-first)/1e6
    echo "point $&starve_ua $&f_mhz $&swing_v $&ring_ua"
  else
    echo "point $&starve_ua none $&swing_v $&ring_ua"
  end
  let index = index + 1
end
.endc

.end
