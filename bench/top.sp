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
* With direct high, kit multiplexers take en and the DAC code from the bench
* in place of lo_ctrl, so a trim run starts from an operating point with the
* DAC awake instead of waiting out a wake. The main run keeps direct low.
.param direct = 0
.param code   = 512
vdirect dirsrc 0 {vdd*direct}
rdirect dirsrc select 200
vdt0 dtsrc0 0 {vdd*min(1, max(0, floor(code/64) - 0))}
rdt0 dtsrc0 direct_t0 1k
vdt1 dtsrc1 0 {vdd*min(1, max(0, floor(code/64) - 1))}
rdt1 dtsrc1 direct_t1 1k
vdt2 dtsrc2 0 {vdd*min(1, max(0, floor(code/64) - 2))}
rdt2 dtsrc2 direct_t2 1k
vdt3 dtsrc3 0 {vdd*min(1, max(0, floor(code/64) - 3))}
rdt3 dtsrc3 direct_t3 1k
vdt4 dtsrc4 0 {vdd*min(1, max(0, floor(code/64) - 4))}
rdt4 dtsrc4 direct_t4 1k
vdt5 dtsrc5 0 {vdd*min(1, max(0, floor(code/64) - 5))}
rdt5 dtsrc5 direct_t5 1k
vdt6 dtsrc6 0 {vdd*min(1, max(0, floor(code/64) - 6))}
rdt6 dtsrc6 direct_t6 1k
vdt7 dtsrc7 0 {vdd*min(1, max(0, floor(code/64) - 7))}
rdt7 dtsrc7 direct_t7 1k
vdt8 dtsrc8 0 {vdd*min(1, max(0, floor(code/64) - 8))}
rdt8 dtsrc8 direct_t8 1k
vdt9 dtsrc9 0 {vdd*min(1, max(0, floor(code/64) - 9))}
rdt9 dtsrc9 direct_t9 1k
vdt10 dtsrc10 0 {vdd*min(1, max(0, floor(code/64) - 10))}
rdt10 dtsrc10 direct_t10 1k
vdt11 dtsrc11 0 {vdd*min(1, max(0, floor(code/64) - 11))}
rdt11 dtsrc11 direct_t11 1k
vdt12 dtsrc12 0 {vdd*min(1, max(0, floor(code/64) - 12))}
rdt12 dtsrc12 direct_t12 1k
vdt13 dtsrc13 0 {vdd*min(1, max(0, floor(code/64) - 13))}
rdt13 dtsrc13 direct_t13 1k
vdt14 dtsrc14 0 {vdd*min(1, max(0, floor(code/64) - 14))}
rdt14 dtsrc14 direct_t14 1k
vdb0 dbsrc0 0 {vdd*(floor(code/1) - 2*floor(code/2))}
rdb0 dbsrc0 direct_b0 1k
vdb1 dbsrc1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
rdb1 dbsrc1 direct_b1 1k
vdb2 dbsrc2 0 {vdd*(floor(code/4) - 2*floor(code/8))}
rdb2 dbsrc2 direct_b2 1k
vdb3 dbsrc3 0 {vdd*(floor(code/8) - 2*floor(code/16))}
rdb3 dbsrc3 direct_b3 1k
vdb4 dbsrc4 0 {vdd*(floor(code/16) - 2*floor(code/32))}
rdb4 dbsrc4 direct_b4 1k
vdb5 dbsrc5 0 {vdd*(floor(code/32) - 2*floor(code/64))}
rdb5 dbsrc5 direct_b5 1k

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
xen  en_a vddd select 0 0 vddd vddd en sky130_fd_sc_hd__mux2_2
xinj inj_en_a 0 0 vddd vddd inj_en sky130_fd_sc_hd__buf_2
xrdy ready_a  0 0 vddd vddd ready  sky130_fd_sc_hd__buf_2
xt0  t0_a direct_t0 select 0 0 vddd vddd dac_t0 sky130_fd_sc_hd__mux2_2
xt1  t1_a direct_t1 select 0 0 vddd vddd dac_t1 sky130_fd_sc_hd__mux2_2
xt2  t2_a direct_t2 select 0 0 vddd vddd dac_t2 sky130_fd_sc_hd__mux2_2
xt3  t3_a direct_t3 select 0 0 vddd vddd dac_t3 sky130_fd_sc_hd__mux2_2
xt4  t4_a direct_t4 select 0 0 vddd vddd dac_t4 sky130_fd_sc_hd__mux2_2
xt5  t5_a direct_t5 select 0 0 vddd vddd dac_t5 sky130_fd_sc_hd__mux2_2
xt6  t6_a direct_t6 select 0 0 vddd vddd dac_t6 sky130_fd_sc_hd__mux2_2
xt7  t7_a direct_t7 select 0 0 vddd vddd dac_t7 sky130_fd_sc_hd__mux2_2
xt8  t8_a direct_t8 select 0 0 vddd vddd dac_t8 sky130_fd_sc_hd__mux2_2
xt9  t9_a direct_t9 select 0 0 vddd vddd dac_t9 sky130_fd_sc_hd__mux2_2
xt10 t10_a direct_t10 select 0 0 vddd vddd dac_t10 sky130_fd_sc_hd__mux2_2
xt11 t11_a direct_t11 select 0 0 vddd vddd dac_t11 sky130_fd_sc_hd__mux2_2
xt12 t12_a direct_t12 select 0 0 vddd vddd dac_t12 sky130_fd_sc_hd__mux2_2
xt13 t13_a direct_t13 select 0 0 vddd vddd dac_t13 sky130_fd_sc_hd__mux2_2
xt14 t14_a direct_t14 select 0 0 vddd vddd dac_t14 sky130_fd_sc_hd__mux2_2
xb0  b0_a direct_b0 select 0 0 vddd vddd dac_b0 sky130_fd_sc_hd__mux2_2
xb1  b1_a direct_b1 select 0 0 vddd vddd dac_b1 sky130_fd_sc_hd__mux2_2
xb2  b2_a direct_b2 select 0 0 vddd vddd dac_b2 sky130_fd_sc_hd__mux2_2
xb3  b3_a direct_b3 select 0 0 vddd vddd dac_b3 sky130_fd_sc_hd__mux2_2
xb4  b4_a direct_b4 select 0 0 vddd vddd dac_b4 sky130_fd_sc_hd__mux2_2
xb5  b5_a direct_b5 select 0 0 vddd vddd dac_b5 sky130_fd_sc_hd__mux2_2

.ic v(xdut.xcore.ph0)=0 v(xdut.xcore.ph4)=0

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
echo "top: trim run 1 of 2"
alterparam direct = 1
set trim_from = 200n
set trim_stop = 262n
.include trim.inc

* wake and lock
echo "top: main run at code $code_trim, to 2.96 us"
alterparam direct = 0
alterparam code_manual = $code_trim
reset
tran 20p 2.96u 0 50p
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
