* ilro8 whole macro with lo_ctrl: wake on a manual code and lock
* ============================================================================
* top.sp  Whole macro wakes and locks at a trimmed code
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
.include ../ip/lo_core.sp
.include ../ip/ilro8.sp
.include pa_slice.sp

.param vdd = 1.8
.include harness.inc
.include dut_ilro8.inc
* ----------------------------------------------------------------------------
* Control
* ----------------------------------------------------------------------------
* The trim run starts a calibration in place of the wake. In manual mode the
* DAC keeps code_manual while lo_ctrl holds inj_en low through its 320 us
* windows, so the free-running frequency is read at code_a once the bias has
* settled and at code_b after tswitch, and the code for 403.52 MHz is
* interpolated. cal_start and wake act on rising edges once rst_n is high,
* so both come after its release at 20 ns. The main run wakes with that code
* and locks.
* lock_err_ppm and phase_drift_deg are read over four whole reference periods
* from the first reference edge 1.0 us after inj_en (measure_lock_error.inc):
* the frequency is a least-squares fit over all 128 lo0 rises, and the drift
* is taken once per reference period, so a bias still settling after the
* wake shows as drift.
.control
set num_threads=1

* XSPICE devices drop trtol to 1 for the whole circuit, which triples the
* time points of the analog part. xtrtol keeps the default of the other
* benches.
set xtrtol=7
save lo0 en inj_en

* free-running trim
alterparam calon = 1
alterparam twake = 40n
reset
tran 20p 1.26u 0 50p
meas tran trim_a when v(lo0)=0.9 rise=1  td=1.0u
meas tran trim_b when v(lo0)=0.9 rise=31 td=1.0u
meas tran trim_c when v(lo0)=0.9 rise=1  td=1.16u
meas tran trim_d when v(lo0)=0.9 rise=31 td=1.16u
let f_a       = 30e-6/(trim_b-trim_a)
let f_b       = 30e-6/(trim_d-trim_c)
let slope     = (f_b - f_a)/128
let code_trim = 384 + floor((403.52 - f_a)/slope + 0.5)
if code_trim > 1023
  let code_trim = 1023
end
if code_trim < 0
  let code_trim = 0
end
set code_trim = $&code_trim
echo "trim code $code_trim from $&f_a and $&f_b MHz at codes 384 and 512"

* wake and lock
alterparam calon = 0
alterparam twake = 50n
alterparam code_a = $code_trim
alterparam code_b = $code_trim
reset
save lo0 en inj_en
tran 20p 2.15u 0 50p
let tref = 1/12.61e6
meas tran en_rise  when v(en)=0.9 rise=1
meas tran inj_rise when v(inj_en)=0.9 rise=1
let from = 20n + ceil((inj_rise + 1.0u - 20n)/tref)*tref
let inj_after_en = (inj_rise - en_rise)/tref
echo "inj_en_after_en_cycles = $&inj_after_en"
set from = $&from
set periods = 4
set middle = 0.9
.include measure_lock_error.inc

* run time for the CPU record
rusage everything
.endc

.end
