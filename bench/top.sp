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
.param code_manual = 512
.param twake       = 50n

vrst  rstsrc  0 pwl(0 0 20n 0 20.1n {vdd})
rrst  rstsrc  rstin 200
xrst  rstin   0 0 vddd vddd rst_n sky130_fd_sc_hd__buf_2
vwake wakesrc 0 pwl(0 0 {twake} 0 {twake+100p} {vdd})
rwake wakesrc wakein 200
xwake wakein  0 0 vddd vddd wake sky130_fd_sc_hd__buf_2

* manual code behind 1 kohm
vcm0 cmsrc0 0 {vdd*(floor(code_manual/1) - 2*floor(code_manual/2))}
rcm0 cmsrc0 code_manual0 1k
vcm1 cmsrc1 0 {vdd*(floor(code_manual/2) - 2*floor(code_manual/4))}
rcm1 cmsrc1 code_manual1 1k
vcm2 cmsrc2 0 {vdd*(floor(code_manual/4) - 2*floor(code_manual/8))}
rcm2 cmsrc2 code_manual2 1k
vcm3 cmsrc3 0 {vdd*(floor(code_manual/8) - 2*floor(code_manual/16))}
rcm3 cmsrc3 code_manual3 1k
vcm4 cmsrc4 0 {vdd*(floor(code_manual/16) - 2*floor(code_manual/32))}
rcm4 cmsrc4 code_manual4 1k
vcm5 cmsrc5 0 {vdd*(floor(code_manual/32) - 2*floor(code_manual/64))}
rcm5 cmsrc5 code_manual5 1k
vcm6 cmsrc6 0 {vdd*(floor(code_manual/64) - 2*floor(code_manual/128))}
rcm6 cmsrc6 code_manual6 1k
vcm7 cmsrc7 0 {vdd*(floor(code_manual/128) - 2*floor(code_manual/256))}
rcm7 cmsrc7 code_manual7 1k
vcm8 cmsrc8 0 {vdd*(floor(code_manual/256) - 2*floor(code_manual/512))}
rcm8 cmsrc8 code_manual8 1k
vcm9 cmsrc9 0 {vdd*(floor(code_manual/512) - 2*floor(code_manual/1024))}
rcm9 cmsrc9 code_manual9 1k

* ----------------------------------------------------------------------------
* Direct drive for the trim runs
* ----------------------------------------------------------------------------
* With direct = 1, en and the DAC code come from the bench in place of
* lo_ctrl, so a trim run starts from an operating point with the DAC awake
* instead of waiting out a wake. The main run keeps direct = 0. Behavioural
* sources ahead of the kit buffers make the choice, fixed for a whole run,
* because kit multiplexers there took more device evaluation time than the
* whole macro (Bench changes, section "Whole-macro bench without kit
* multiplexers").
.param direct = 0
.param code   = 512
vdirect select 0 {vdd*direct}
* ----------------------------------------------------------------------------
* lo_ctrl in Icarus
* ----------------------------------------------------------------------------
* One threshold at mid-supply, so a slow edge never reads as unknown and
* clocks the Verilog twice. Outputs reach the macro through kit cells.
.model bridge_in  adc_bridge (in_low={vdd/2} in_high={vdd/2} rise_delay=50p fall_delay=50p)
.model bridge_out dac_bridge (out_low=0 out_high={vdd} t_rise=50p t_fall=50p)

* cal_start, sleep and track low, manual high
ain [ref rst_n 0 wake 0 vddd 0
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
bsel_en sel_en 0 v=v(select) > {vdd/2} ? {vdd} : v(en_a)
xen  sel_en 0 0 vddd vddd en sky130_fd_sc_hd__buf_2
xinj inj_en_a 0 0 vddd vddd inj_en sky130_fd_sc_hd__buf_2
xrdy ready_a  0 0 vddd vddd ready  sky130_fd_sc_hd__buf_2
bsel_t0 sel_t0 0 v=v(select) > {vdd/2} ? {vdd*min(1, max(0, floor(code/64) - 0))} : v(t0_a)
xt0  sel_t0 0 0 vddd vddd dac_t0 sky130_fd_sc_hd__buf_2
bsel_t1 sel_t1 0 v=v(select) > {vdd/2} ? {vdd*min(1, max(0, floor(code/64) - 1))} : v(t1_a)
xt1  sel_t1 0 0 vddd vddd dac_t1 sky130_fd_sc_hd__buf_2
bsel_t2 sel_t2 0 v=v(select) > {vdd/2} ? {vdd*min(1, max(0, floor(code/64) - 2))} : v(t2_a)
xt2  sel_t2 0 0 vddd vddd dac_t2 sky130_fd_sc_hd__buf_2
bsel_t3 sel_t3 0 v=v(select) > {vdd/2} ? {vdd*min(1, max(0, floor(code/64) - 3))} : v(t3_a)
xt3  sel_t3 0 0 vddd vddd dac_t3 sky130_fd_sc_hd__buf_2
bsel_t4 sel_t4 0 v=v(select) > {vdd/2} ? {vdd*min(1, max(0, floor(code/64) - 4))} : v(t4_a)
xt4  sel_t4 0 0 vddd vddd dac_t4 sky130_fd_sc_hd__buf_2
bsel_t5 sel_t5 0 v=v(select) > {vdd/2} ? {vdd*min(1, max(0, floor(code/64) - 5))} : v(t5_a)
xt5  sel_t5 0 0 vddd vddd dac_t5 sky130_fd_sc_hd__buf_2
bsel_t6 sel_t6 0 v=v(select) > {vdd/2} ? {vdd*min(1, max(0, floor(code/64) - 6))} : v(t6_a)
xt6  sel_t6 0 0 vddd vddd dac_t6 sky130_fd_sc_hd__buf_2
bsel_t7 sel_t7 0 v=v(select) > {vdd/2} ? {vdd*min(1, max(0, floor(code/64) - 7))} : v(t7_a)
xt7  sel_t7 0 0 vddd vddd dac_t7 sky130_fd_sc_hd__buf_2
bsel_t8 sel_t8 0 v=v(select) > {vdd/2} ? {vdd*min(1, max(0, floor(code/64) - 8))} : v(t8_a)
xt8  sel_t8 0 0 vddd vddd dac_t8 sky130_fd_sc_hd__buf_2
bsel_t9 sel_t9 0 v=v(select) > {vdd/2} ? {vdd*min(1, max(0, floor(code/64) - 9))} : v(t9_a)
xt9  sel_t9 0 0 vddd vddd dac_t9 sky130_fd_sc_hd__buf_2
bsel_t10 sel_t10 0 v=v(select) > {vdd/2} ? {vdd*min(1, max(0, floor(code/64) - 10))} : v(t10_a)
xt10 sel_t10 0 0 vddd vddd dac_t10 sky130_fd_sc_hd__buf_2
bsel_t11 sel_t11 0 v=v(select) > {vdd/2} ? {vdd*min(1, max(0, floor(code/64) - 11))} : v(t11_a)
xt11 sel_t11 0 0 vddd vddd dac_t11 sky130_fd_sc_hd__buf_2
bsel_t12 sel_t12 0 v=v(select) > {vdd/2} ? {vdd*min(1, max(0, floor(code/64) - 12))} : v(t12_a)
xt12 sel_t12 0 0 vddd vddd dac_t12 sky130_fd_sc_hd__buf_2
bsel_t13 sel_t13 0 v=v(select) > {vdd/2} ? {vdd*min(1, max(0, floor(code/64) - 13))} : v(t13_a)
xt13 sel_t13 0 0 vddd vddd dac_t13 sky130_fd_sc_hd__buf_2
bsel_t14 sel_t14 0 v=v(select) > {vdd/2} ? {vdd*min(1, max(0, floor(code/64) - 14))} : v(t14_a)
xt14 sel_t14 0 0 vddd vddd dac_t14 sky130_fd_sc_hd__buf_2
bsel_b0 sel_b0 0 v=v(select) > {vdd/2} ? {vdd*(floor(code/1) - 2*floor(code/2))} : v(b0_a)
xb0  sel_b0 0 0 vddd vddd dac_b0 sky130_fd_sc_hd__buf_2
bsel_b1 sel_b1 0 v=v(select) > {vdd/2} ? {vdd*(floor(code/2) - 2*floor(code/4))} : v(b1_a)
xb1  sel_b1 0 0 vddd vddd dac_b1 sky130_fd_sc_hd__buf_2
bsel_b2 sel_b2 0 v=v(select) > {vdd/2} ? {vdd*(floor(code/4) - 2*floor(code/8))} : v(b2_a)
xb2  sel_b2 0 0 vddd vddd dac_b2 sky130_fd_sc_hd__buf_2
bsel_b3 sel_b3 0 v=v(select) > {vdd/2} ? {vdd*(floor(code/8) - 2*floor(code/16))} : v(b3_a)
xb3  sel_b3 0 0 vddd vddd dac_b3 sky130_fd_sc_hd__buf_2
bsel_b4 sel_b4 0 v=v(select) > {vdd/2} ? {vdd*(floor(code/16) - 2*floor(code/32))} : v(b4_a)
xb4  sel_b4 0 0 vddd vddd dac_b4 sky130_fd_sc_hd__buf_2
bsel_b5 sel_b5 0 v=v(select) > {vdd/2} ? {vdd*(floor(code/32) - 2*floor(code/64))} : v(b5_a)
xb5  sel_b5 0 0 vddd vddd dac_b5 sky130_fd_sc_hd__buf_2

.ic v(xdut.xcore.ph0)=0 v(xdut.xcore.ph4)=0
* Starved rails at their running level. Started from the operating point,
* a trim at ff and code 133 read no lo0 rise from 10 to 250 ns, although
* the ring ran, while vbot sat 0.1 to 0.2 V above its running level.
.include rail_start_ilro8.inc

* ----------------------------------------------------------------------------
* Control
* ----------------------------------------------------------------------------
* Two short free-running runs on direct drive (trim.inc) give the code for
* 403.52 MHz. The main run then sets it as lo_ctrl's manual code, wakes the
* macro at 50 ns and lets lo_ctrl raise inj_en 8 reference cycles after en
* (en about 0.34 us and inj_en about 0.97 us into the run at every corner).
* lock_err_ppm and phase_drift_deg are read over 16 whole reference periods
* from the first reference edge 0.65 us after inj_en (measure_lock_error.inc).
* The frequency is a least-squares fit over all 512 lo0 rises with one
* intercept for each ring cycle of a period, and the drift is taken once per
* reference period, so a bias still settling after the wake shows as drift.
*
* The locked phase scatters by about half a degree a period at the 50 ps
* step. Over one locked run at ss, four-period fits read 3 to 43 ppm and
* 16-period fits 0.4 to 3.8 ppm. The main run ends one ring cycle after the
* window. An inj_en one reference cycle late moves the window past the run,
* and the read then fails on a missing rise.
.control
set num_threads=1

* XSPICE devices drop trtol to 1 for the whole circuit, which triples the
* time points of the analog part. xtrtol keeps the default of the other
* benches.
set xtrtol=7
save lo0 en inj_en

* free-running trim
echo "top: two trim runs on direct drive"
alterparam direct = 1
set trim_from = 200n
set trim_stop = 262n
.include trim.inc

* wake and lock
echo "top: main run at code $code_trim, to 3.04 us"
alterparam direct = 0
alterparam code_manual = $code_trim
reset
* 20 ps, as in the lock bench
tran 20p 3.04u 0 20p
let tref = 1/12.61e6
meas tran en_rise  when v(en)=0.9 rise=1
meas tran inj_rise when v(inj_en)=0.9 rise=1
let from = 20n + ceil((inj_rise + 0.65u - 20n)/tref)*tref
let inj_after_en = (inj_rise - en_rise)/tref
echo "inj_en_after_en_cycles = $&inj_after_en"

* lock error and drift
let from_us = from*1e6
echo "top: read of 16 periods from $&from_us us"
set from = $&from
set periods = 16
set middle = 0.9
.include measure_lock_error.inc

* run time for the CPU record
rusage everything
.endc

.end
