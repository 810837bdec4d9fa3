* ilro8 start-up from latched, all-equal, power-up and sleep states
* ============================================================================
* startup.sp  Start-up time from the worst initial states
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

* ----------------------------------------------------------------------------
* Initial states
* ----------------------------------------------------------------------------
* The .ic values hold the ring nodes through the operating point and are
* released at t = 0. low_side sets ph0 to ph3 and high_side ph4 to ph7, as
* fractions of the supply.
.param low_side  = 0
.param high_side = 1
.ic v(xdut.ph0)={vdd*low_side}  v(xdut.ph1)={vdd*low_side}  v(xdut.ph2)={vdd*low_side}  v(xdut.ph3)={vdd*low_side}
.ic v(xdut.ph4)={vdd*high_side} v(xdut.ph5)={vdd*high_side} v(xdut.ph6)={vdd*high_side} v(xdut.ph7)={vdd*high_side}

* ----------------------------------------------------------------------------
* Run end
* ----------------------------------------------------------------------------
* A two-stage counter of ph0's rises through three quarters of the supply
* ends each run at the third, so a run costs its own start-up time rather
* than the 0.5 us that the row allows. It reads the node and loads nothing.
.model osc_level   adc_bridge (in_low={0.75*vdd} in_high={0.75*vdd} rise_delay=1p fall_delay=1p)
.model osc_flop    d_dff      (clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p)
.model osc_and     d_and      (rise_delay=1p fall_delay=1p)
.model osc_out     dac_bridge (out_low=0 out_high=1 t_rise=1p t_fall=1p)
aosclevel [xdut.ph0] [osc_clock] osc_level
aoscfirst  osc_firstb  osc_clock  NULL NULL osc_first  osc_firstb  osc_flop
aoscsecond osc_secondb osc_firstb NULL NULL osc_second osc_secondb osc_flop
aoscthird [osc_first osc_second] osc_third osc_and
aoscdone [osc_third] [osc_done] osc_out

* ----------------------------------------------------------------------------
* Control
* ----------------------------------------------------------------------------
* t_osc is taken from the start event to the second rising crossing of ph0
* through three quarters of the supply, so a ring that only drifts out of a
* latched state does not count as oscillating. A ring that has not started
* 0.6 us after its event leaves the measure without a value, which fails.
.control
set num_threads=1
save xdut.ph0 vdda osc_done

* latched: every cell holds its outputs apart
alterparam low_side = 0
alterparam high_side = 1
reset
stop when v(osc_done) > 0.5
tran 20p 600n 0 50p
meas tran supply find v(vdda) at=1n
let threshold = 0.75*supply
set threshold = $&threshold
meas tran latched when v(xdut.ph0)=$threshold rise=2
let t_latched = latched*1e6
echo "t_osc_us = $&t_latched"

* all equal at mid-rail
alterparam low_side = 0.5
alterparam high_side = 0.5
reset
stop when v(osc_done) > 0.5
tran 20p 600n 0 50p
meas tran equal when v(xdut.ph0)=$threshold rise=2
let t_equal = equal*1e6
echo "t_osc_us = $&t_equal"

* power-up with en high, supplies from 0 at 10 ns
alterparam low_side = 0
alterparam high_side = 0
alterparam supply0 = 0
alterparam tsupply = 10n
reset
stop when v(osc_done) > 0.5
tran 20p 630n 0 50p
meas tran powerup when v(xdut.ph0)=$threshold rise=2 td=30n
let t_powerup = (powerup-30n)*1e6
echo "t_osc_us = $&t_powerup"

* wake from sleep at 50 ns
alterparam supply0 = 1
alterparam tsupply = 0
alterparam en0 = 0
alterparam ten = 50n
reset
stop when v(osc_done) > 0.5
tran 20p 650n 0 50p
meas tran wake when v(xdut.ph0)=$threshold rise=2 td=50n
let t_wake = (wake-50n)*1e6
echo "t_osc_us = $&t_wake"

* run time for the CPU record
rusage everything
.endc

.end
