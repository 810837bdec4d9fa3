* starve_dac output current at the model's fit codes
* ============================================================================
* model_dac.sp  DAC runs of the model bench
* ============================================================================

* ----------------------------------------------------------------------------
* Include
* ----------------------------------------------------------------------------
* model/model_bench.py puts signoff's corner header and cell netlist in
* place of the first two lines and makes the other paths absolute.
.include header.spice
.include cells.spice

* ----------------------------------------------------------------------------
* Sources
* ----------------------------------------------------------------------------
vdd  vdd  0 {vdd}
vss  vss  0 0
vens ens  0 {vdd}
rens ens  en 1k

* off-chip reference with its output resistance
iref vdd iref 10u
rref vdd iref 10meg

.include code.inc

* ----------------------------------------------------------------------------
* DUT and load
* ----------------------------------------------------------------------------
xdac iref en dac_t0 dac_t1 dac_t2 dac_t3 dac_t4 dac_t5 dac_t6 dac_t7
+    dac_t8 dac_t9 dac_t10 dac_t11 dac_t12 dac_t13 dac_t14
+    dac_b0 dac_b1 dac_b2 dac_b3 dac_b4 dac_b5 vbp vbn vdd vss starve_dac

.include starve_load.inc

* ----------------------------------------------------------------------------
* Control
* ----------------------------------------------------------------------------
* The fit solves the fixed part and every bit from 22 codes: 1, 2 and 3,
* each higher binary bit alone, and 64k+1 for each thermometer level. Codes
* 0, 512 and 1023 follow as a check only.
.control
set num_threads=1
set numdgt=10

compose codes values 1 2 3 4 8 16 32 65 129 193 257 321 385 449 513 577 641 705 769 833 897 961 0 512 1023
let count = length(codes)

let run = 0
while run < count
  let code_run = codes[run]
  alterparam code = $&code_run
  reset
  op
  let iout_run_ua = 1e6*(@m.xdac.xmndiode0.msky130_fd_pr__nfet_01v8[id] + @m.xdac.xmndiode1.msky130_fd_pr__nfet_01v8[id])
  print code_run iout_run_ua
  let run = run + 1
end

* run time for the CPU record
rusage everything
.endc

.end
