ilro8 lo_ctrl in d_cosim with a manual code and wake
* ============================================================================
* logic_cosim.sp  Smoke test of lo_ctrl through d_cosim
* ============================================================================

* ----------------------------------------------------------------------------
* Include
* ----------------------------------------------------------------------------

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* ----------------------------------------------------------------------------
* Parameters
* ----------------------------------------------------------------------------

.param vdd    = 1.8
.param tref   = {1/12.61e6}
.param tdiv   = {1/12.6e6}
.param tedge  = 50p
.param trst   = 200n
.param twake  = 600n

* ----------------------------------------------------------------------------
* Sources
* ----------------------------------------------------------------------------

vddd vddd 0 {vdd}
vss  vss  0 0

* ref and div from generators through kit buffers
vref   ref_gen 0 pulse(0 {vdd} {tref/4} {tedge} {tedge} {tref/2-tedge} {tref})
rref   ref_gen ref_in 50
xref   ref_in  vss vss vddd vddd ref sky130_fd_sc_hd__buf_2
vdiv   div_gen 0 pulse(0 {vdd} {tdiv/3} {tedge} {tedge} {tdiv/2-tedge} {tdiv})
rdiv   div_gen div_in 50
xdiv   div_in  vss vss vddd vddd div sky130_fd_sc_hd__buf_2

* control pins
vrst   rst_gen  0 pwl(0 0 {trst} 0 {trst+tedge} {vdd})
rrst   rst_gen  rst_in 50
xrst   rst_in   vss vss vddd vddd rst_n sky130_fd_sc_hd__buf_2
vwake  wake_gen 0 pwl(0 0 {twake} 0 {twake+tedge} {vdd})
rwake  wake_gen wake_in 50
xwake  wake_in  vss vss vddd vddd wake sky130_fd_sc_hd__buf_2

* ----------------------------------------------------------------------------
* Bridges
* ----------------------------------------------------------------------------

* One threshold at mid-supply, so that a slow edge never reads as unknown
* and clocks the Verilog twice.
.model bridge_in  adc_bridge (in_low={vdd/2} in_high={vdd/2} rise_delay=50p fall_delay=50p)
.model bridge_out dac_bridge (out_low=0 out_high={vdd} t_rise=50p t_fall=50p)

* manual = 1, code_manual = 420, cal_start, sleep and track low
ain [ref rst_n vss wake vss vddd vss
+    vss vddd vddd vss vddd vss vss vddd vss vss
+    div]
+   [ref_d rst_n_d cal_start_d wake_d sleep_d manual_d track_d
+    cm9_d cm8_d cm7_d cm6_d cm5_d cm4_d cm3_d cm2_d cm1_d cm0_d
+    div_d] bridge_in

* ----------------------------------------------------------------------------
* DUT
* ----------------------------------------------------------------------------

* Ports map in declaration order, inputs then outputs, each vector MSB first.
.model lo_ctrl_cosim d_cosim (simulation="$ROOT/build/lo_ctrl_cosim.so" delay=50p)

alo_ctrl [ref_d rst_n_d cal_start_d wake_d sleep_d manual_d track_d
+         cm9_d cm8_d cm7_d cm6_d cm5_d cm4_d cm3_d cm2_d cm1_d cm0_d
+         div_d]
+        [code9_d code8_d code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d
+         cal_done_d cal_fail_d en_d inj_en_d ready_d
+         t14_d t13_d t12_d t11_d t10_d t9_d t8_d t7_d t6_d t5_d t4_d t3_d t2_d t1_d t0_d
+         b5_d b4_d b3_d b2_d b1_d b0_d] lo_ctrl_cosim

* ----------------------------------------------------------------------------
* Output drivers
* ----------------------------------------------------------------------------

aout [en_d inj_en_d ready_d
+     t14_d t13_d t12_d t11_d t10_d t9_d t8_d t7_d t6_d t5_d t4_d t3_d t2_d t1_d t0_d
+     b5_d b4_d b3_d b2_d b1_d b0_d]
+    [en_a inj_en_a ready_a
+     t14_a t13_a t12_a t11_a t10_a t9_a t8_a t7_a t6_a t5_a t4_a t3_a t2_a t1_a t0_a
+     b5_a b4_a b3_a b2_a b1_a b0_a] bridge_out

xen    en_a     vss vss vddd vddd en       sky130_fd_sc_hd__buf_2
xinj   inj_en_a vss vss vddd vddd inj_en   sky130_fd_sc_hd__buf_2
xrdy   ready_a  vss vss vddd vddd ready    sky130_fd_sc_hd__buf_2
xt14   t14_a    vss vss vddd vddd dac_t14  sky130_fd_sc_hd__buf_2
xt13   t13_a    vss vss vddd vddd dac_t13  sky130_fd_sc_hd__buf_2
xt12   t12_a    vss vss vddd vddd dac_t12  sky130_fd_sc_hd__buf_2
xt11   t11_a    vss vss vddd vddd dac_t11  sky130_fd_sc_hd__buf_2
xt10   t10_a    vss vss vddd vddd dac_t10  sky130_fd_sc_hd__buf_2
xt9    t9_a     vss vss vddd vddd dac_t9   sky130_fd_sc_hd__buf_2
xt8    t8_a     vss vss vddd vddd dac_t8   sky130_fd_sc_hd__buf_2
xt7    t7_a     vss vss vddd vddd dac_t7   sky130_fd_sc_hd__buf_2
xt6    t6_a     vss vss vddd vddd dac_t6   sky130_fd_sc_hd__buf_2
xt5    t5_a     vss vss vddd vddd dac_t5   sky130_fd_sc_hd__buf_2
xt4    t4_a     vss vss vddd vddd dac_t4   sky130_fd_sc_hd__buf_2
xt3    t3_a     vss vss vddd vddd dac_t3   sky130_fd_sc_hd__buf_2
xt2    t2_a     vss vss vddd vddd dac_t2   sky130_fd_sc_hd__buf_2
xt1    t1_a     vss vss vddd vddd dac_t1   sky130_fd_sc_hd__buf_2
xt0    t0_a     vss vss vddd vddd dac_t0   sky130_fd_sc_hd__buf_2
xb5    b5_a     vss vss vddd vddd dac_b5   sky130_fd_sc_hd__buf_2
xb4    b4_a     vss vss vddd vddd dac_b4   sky130_fd_sc_hd__buf_2
xb3    b3_a     vss vss vddd vddd dac_b3   sky130_fd_sc_hd__buf_2
xb2    b2_a     vss vss vddd vddd dac_b2   sky130_fd_sc_hd__buf_2
xb1    b1_a     vss vss vddd vddd dac_b1   sky130_fd_sc_hd__buf_2
xb0    b0_a     vss vss vddd vddd dac_b0   sky130_fd_sc_hd__buf_2

* ----------------------------------------------------------------------------
* Control
* ----------------------------------------------------------------------------

.control
set num_threads=1
save v(en) v(inj_en) v(ready)
+    v(dac_t0) v(dac_t1) v(dac_t2) v(dac_t3) v(dac_t4) v(dac_t5) v(dac_t6) v(dac_t7)
+    v(dac_t8) v(dac_t9) v(dac_t10) v(dac_t11) v(dac_t12) v(dac_t13) v(dac_t14)
+    v(dac_b0) v(dac_b1) v(dac_b2) v(dac_b3) v(dac_b4) v(dac_b5)
tran 0.5n 3u

let half  = 0.9
let en_t  = -1
let inj_t = -1
meas tran en_t  when v(en)=0.9     rise=1
meas tran inj_t when v(inj_en)=0.9 rise=1
let en_rise_ns     = en_t * 1e9
let inj_en_rise_ns = inj_t * 1e9
let inj_delay_cycles = (inj_t - en_t) * 12.61e6

* levels after the last edge
let thermometer = 0
let binary = 0
let level = 0
foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14
  let level = -1
  meas tran level find v(dac_t$bit) at=2.9u
  let thermometer = thermometer + (level gt half)
end
let weight = 1
foreach bit 0 1 2 3 4 5
  let level = -1
  meas tran level find v(dac_b$bit) at=2.9u
  let binary = binary + weight * (level gt half)
  let weight = weight * 2
end
meas tran level5 find v(dac_t5) at=2.9u
meas tran level6 find v(dac_t6) at=2.9u
let dac_t5 = level5 gt half
let dac_t6 = level6 gt half
let dac_b = binary
let code_dac = thermometer * 64 + binary

print en_rise_ns inj_en_rise_ns inj_delay_cycles dac_t5 dac_t6 dac_b code_dac
.endc

.end
