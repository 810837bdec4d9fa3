Known-answer case for bench/measure_lock_error.inc
* ============================================================================
* measure_lock_error.sp  Ideal lo0 a set number of ppm off 403.52 MHz
* ============================================================================

* The test runner replaces the parameter ppm.
.param ppm = 10
.param tlo = {1/(403.52e6*(1 + ppm*1e-6))}
vlo0 lo0 0 pulse(0 1.8 0.3n 20p 20p {tlo/2 - 20p} {tlo})
rlo0 lo0 0 1meg

.control
set num_threads=1
tran 1p 400n
set from = 20n
set periods = 4
set middle = 0.9
.include ../../bench/measure_lock_error.inc
.endc

.end
