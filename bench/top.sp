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
* Control inputs of lo_ctrl
* ----------------------------------------------------------------------------
.param code_a  = 384
.param code_b  = 512
.param tswitch = 1.10u
.param twake   = 50n
.param calon   = 0

vrst  rstsrc  0 pwl(0 0 20n 0 20.1n {vdd})
rrst  rstsrc  rstin 200
xrst  rstin   0 0 vddd vddd rst_n sky130_fd_sc_hd__buf_2
vwake wakesrc 0 pwl(0 0 {twake} 0 {twake+100p} {vdd*(1-calon)})
rwake wakesrc wakein 200
xwake wakein  0 0 vddd vddd wake sky130_fd_sc_hd__buf_2

vcal calsrc 0 pwl(0 0 {twake} 0 {twake+100p} {vdd*calon})
rcal calsrc calin 200
xcal calin 0 0 vddd vddd cal_start sky130_fd_sc_hd__buf_2

* manual code, code_a then code_b from tswitch, behind 1 kohm
vcm0 cmsrc0 0 pwl(0 {vdd*(floor(code_a/1) - 2*floor(code_a/2))} {tswitch} {vdd*(floor(code_a/1) - 2*floor(code_a/2))} {tswitch+100p} {vdd*(floor(code_b/1) - 2*floor(code_b/2))})
rcm0 cmsrc0 code_manual0 1k
vcm1 cmsrc1 0 pwl(0 {vdd*(floor(code_a/2) - 2*floor(code_a/4))} {tswitch} {vdd*(floor(code_a/2) - 2*floor(code_a/4))} {tswitch+100p} {vdd*(floor(code_b/2) - 2*floor(code_b/4))})
rcm1 cmsrc1 code_manual1 1k
vcm2 cmsrc2 0 pwl(0 {vdd*(floor(code_a/4) - 2*floor(code_a/8))} {tswitch} {vdd*(floor(code_a/4) - 2*floor(code_a/8))} {tswitch+100p} {vdd*(floor(code_b/4) - 2*floor(code_b/8))})
rcm2 cmsrc2 code_manual2 1k
vcm3 cmsrc3 0 pwl(0 {vdd*(floor(code_a/8) - 2*floor(code_a/16))} {tswitch} {vdd*(floor(code_a/8) - 2*floor(code_a/16))} {tswitch+100p} {vdd*(floor(code_b/8) - 2*floor(code_b/16))})
rcm3 cmsrc3 code_manual3 1k
vcm4 cmsrc4 0 pwl(0 {vdd*(floor(code_a/16) - 2*floor(code_a/32))} {tswitch} {vdd*(floor(code_a/16) - 2*floor(code_a/32))} {tswitch+100p} {vdd*(floor(code_b/16) - 2*floor(code_b/32))})
rcm4 cmsrc4 code_manual4 1k
vcm5 cmsrc5 0 pwl(0 {vdd*(floor(code_a/32) - 2*floor(code_a/64))} {tswitch} {vdd*(floor(code_a/32) - 2*floor(code_a/64))} {tswitch+100p} {vdd*(floor(code_b/32) - 2*floor(code_b/64))})
rcm5 cmsrc5 code_manual5 1k
vcm6 cmsrc6 0 pwl(0 {vdd*(floor(code_a/64) - 2*floor(code_a/128))} {tswitch} {vdd*(floor(code_a/64) - 2*floor(code_a/128))} {tswitch+100p} {vdd*(floor(code_b/64) - 2*floor(code_b/128))})
rcm6 cmsrc6 code_manual6 1k
vcm7 cmsrc7 0 pwl(0 {vdd*(floor(code_a/128) - 2*floor(code_a/256))} {tswitch} {vdd*(floor(code_a/128) - 2*floor(code_a/256))} {tswitch+100p} {vdd*(floor(code_b/128) - 2*floor(code_b/256))})
rcm7 cmsrc7 code_manual7 1k
vcm8 cmsrc8 0 pwl(0 {vdd*(floor(code_a/256) - 2*floor(code_a/512))} {tswitch} {vdd*(floor(code_a/256) - 2*floor(code_a/512))} {tswitch+100p} {vdd*(floor(code_b/256) - 2*floor(code_b/512))})
rcm8 cmsrc8 code_manual8 1k
vcm9 cmsrc9 0 pwl(0 {vdd*(floor(code_a/512) - 2*floor(code_a/1024))} {tswitch} {vdd*(floor(code_a/512) - 2*floor(code_a/1024))} {tswitch+100p} {vdd*(floor(code_b/512) - 2*floor(code_b/1024))})
rcm9 cmsrc9 code_manual9 1k

* ----------------------------------------------------------------------------
* lo_ctrl in Icarus
* ----------------------------------------------------------------------------
* One threshold at mid-supply, so a slow edge never reads as unknown and
* clocks the Verilog twice. Outputs reach the macro through kit buffers.
.model bridge_in  adc_bridge (in_low={vdd/2} in_high={vdd/2} rise_delay=50p fall_delay=50p)
.model bridge_out dac_bridge (out_low=0 out_high={vdd} t_rise=50p t_fall=50p)

* sleep and track low, manual high
ain [ref rst_n cal_start wake 0 vddd 0
+    code_manual9 code_manual8 code_manual7 code_manual6 code_manual5 code_manual4 code_manual3 code_manual2 code_manual1 code_manual0
+    div]
+   [ref_d rst_n_d cal_start_d wake_d sleep_d manual_d track_d
+    cm9_d cm8_d cm7_d cm6_d cm5_d cm4_d cm3_d cm2_d cm1_d cm0_d
+    div_d] bridge_in

.model lo_ctrl_cosim d_cosim (simulation="$ROOT/build/lo_ctrl_cosim.so" delay=50p)
alo_ctrl [ref_d rst_n_d cal_start_d wake_d sleep_d manual_d track_d
+         cm9_d cm8_d cm7_d cm6_d cm5_d cm4_d cm3_d cm2_d cm1_d cm0_d
+         div_d]
+        [code9_d code8_d code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d
+         cal_done_d cal_fail_d en_d inj_en_d ready_d
+         t14_d t13_d t12_d t11_d t10_d t9_d t8_d t7_d t6_d t5_d t4_d t3_d t2_d t1_d t0_d
+         b5_d b4_d b3_d b2_d b1_d b0_d] lo_ctrl_cosim

aout [en_d inj_en_d ready_d
+     t14_d t13_d t12_d t11_d t10_d t9_d t8_d t7_d t6_d t5_d t4_d t3_d t2_d t1_d t0_d
+     b5_d b4_d b3_d b2_d b1_d b0_d]
+    [en_a inj_en_a ready_a
+     t14_a t13_a t12_a t11_a t10_a t9_a t8_a t7_a t6_a t5_a t4_a t3_a t2_a t1_a t0_a
+     b5_a b4_a b3_a b2_a b1_a b0_a] bridge_out
xen  en_a     0 0 vddd vddd en     sky130_fd_sc_hd__buf_2
xinj inj_en_a 0 0 vddd vddd inj_en sky130_fd_sc_hd__buf_2
xrdy ready_a  0 0 vddd vddd ready  sky130_fd_sc_hd__buf_2
xt0  t0_a 0 0 vddd vddd dac_t0 sky130_fd_sc_hd__buf_2
xt1  t1_a 0 0 vddd vddd dac_t1 sky130_fd_sc_hd__buf_2
xt2  t2_a 0 0 vddd vddd dac_t2 sky130_fd_sc_hd__buf_2
xt3  t3_a 0 0 vddd vddd dac_t3 sky130_fd_sc_hd__buf_2
xt4  t4_a 0 0 vddd vddd dac_t4 sky130_fd_sc_hd__buf_2
xt5  t5_a 0 0 vddd vddd dac_t5 sky130_fd_sc_hd__buf_2
xt6  t6_a 0 0 vddd vddd dac_t6 sky130_fd_sc_hd__buf_2
xt7  t7_a 0 0 vddd vddd dac_t7 sky130_fd_sc_hd__buf_2
xt8  t8_a 0 0 vddd vddd dac_t8 sky130_fd_sc_hd__buf_2
xt9  t9_a 0 0 vddd vddd dac_t9 sky130_fd_sc_hd__buf_2
xt10 t10_a 0 0 vddd vddd dac_t10 sky130_fd_sc_hd__buf_2
xt11 t11_a 0 0 vddd vddd dac_t11 sky130_fd_sc_hd__buf_2
xt12 t12_a 0 0 vddd vddd dac_t12 sky130_fd_sc_hd__buf_2
xt13 t13_a 0 0 vddd vddd dac_t13 sky130_fd_sc_hd__buf_2
xt14 t14_a 0 0 vddd vddd dac_t14 sky130_fd_sc_hd__buf_2
xb0  b0_a 0 0 vddd vddd dac_b0 sky130_fd_sc_hd__buf_2
xb1  b1_a 0 0 vddd vddd dac_b1 sky130_fd_sc_hd__buf_2
xb2  b2_a 0 0 vddd vddd dac_b2 sky130_fd_sc_hd__buf_2
xb3  b3_a 0 0 vddd vddd dac_b3 sky130_fd_sc_hd__buf_2
xb4  b4_a 0 0 vddd vddd dac_b4 sky130_fd_sc_hd__buf_2
xb5  b5_a 0 0 vddd vddd dac_b5 sky130_fd_sc_hd__buf_2

.ic v(xdut.xcore.ph0)=0 v(xdut.xcore.ph4)=0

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
