ilro8 prescaler driven divide-by-32 check
* ============================================================================
* prescaler_drive.sp  Divide ratio of the prescaler over clock frequency
* ============================================================================

* ----------------------------------------------------------------------------
* Include
* ----------------------------------------------------------------------------

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../ip/prescaler.sp

* ----------------------------------------------------------------------------
* Parameters
* ----------------------------------------------------------------------------

.param vdd    = 1.8
.param fmhz   = 403.52
.param tclk   = {1u/fmhz}
.param tedge  = 50p
.param state  = 0

* ----------------------------------------------------------------------------
* Sources
* ----------------------------------------------------------------------------

vdd  vdd 0 {vdd}
vss  vss 0 0

* generator, driver and tap
vgen gen     0 pulse(0 {vdd} {tclk/4} {tedge} {tedge} {tclk/2-tedge} {tclk})
rgen gen     drv_in 50
xdrv drv_in  vss vss vdd vdd tap_in sky130_fd_sc_hd__inv_2
xtap tap_in  vss vss vdd vdd clk    sky130_fd_sc_hd__inv_1

* ----------------------------------------------------------------------------
* DUT and load
* ----------------------------------------------------------------------------

xdut clk div vdd vss prescaler

xload div vss vss vdd vdd load_out sky130_fd_sc_hd__inv_1
cwire div vss 5f    $ about 50 um of met1 to lo_ctrl

* ----------------------------------------------------------------------------
* Power-up states
* ----------------------------------------------------------------------------

* Every storage node starts low (state 0) or high (state 1). Neither state
* is reached in operation, so both runs test recovery from power-up.
.ic v(xdut.t1_a)={state*vdd} v(xdut.t1_b)={state*vdd} v(xdut.t1_qb)={state*vdd}
.ic v(xdut.t2_a)={state*vdd} v(xdut.t2_b)={state*vdd} v(xdut.t2_qb)={state*vdd}
.ic v(xdut.q3)={state*vdd}   v(xdut.q4)={state*vdd}   v(xdut.q5)={state*vdd}

* ----------------------------------------------------------------------------
* Control
* ----------------------------------------------------------------------------

.control
set num_threads=1
save div vdd

set div_ok   = 1
set fmax_mhz = 0

foreach fmhz 230 300 403.52 500 600 720 800
  set pass = 1
  foreach state 0 1
    alterparam fmhz  = $fmhz
    alterparam state = $state
    reset

    * skip four clock cycles after power-up, then time two div periods
    let tclk  = 1u/$fmhz
    let tstop = 88*tclk
    let tskip = 4*tclk
    tran 50p $&tstop

    let half = v(vdd)[0]/2
    let t1 = 0
    let t3 = 0
    let t5 = 0
    meas tran t1 when v(div)=$&half cross=1 td=$&tskip
    meas tran t3 when v(div)=$&half cross=3 td=$&tskip
    meas tran t5 when v(div)=$&half cross=5 td=$&tskip

    let ratio = (t5-t1)/(2*tclk)
    let good  = (t1 gt 0) and (t3 gt t1) and (t5 gt t3)
    let good  = good and (abs((t3-t1)/tclk-32) lt 0.032) and (abs((t5-t3)/tclk-32) lt 0.032)
    echo "f_clk_mhz = $fmhz"
    print ratio
    if good eq 0
      set pass = 0
    end
  end

  if $pass eq 1
    set fmax_mhz = $fmhz
  else
    set div_ok = 0
  end
end

echo "div_ok = $div_ok"
echo "fmax_mhz = $fmax_mhz"

* run time for the CPU record
rusage everything
.endc

.end
