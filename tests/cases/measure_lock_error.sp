Known-answer case for bench/measure_lock_error.inc
* ============================================================================
* measure_lock_error.sp  Ideal lo0 a set number of ppm off 403.52 MHz
* ============================================================================

* lo0 runs ppm off 32 times the reference, and its phase jumps back by ramp
* cycles at every reference edge, the sawtooth of a ring locked with a
* detuning. The test runner replaces the parameters.
.param ppm = 10
.param ramp = 0
.param flo = {403.52e6*(1 + ppm*1e-6)}
.param tref = {32/403.52e6}
blo0 lo0 0 v = 0.9 + 0.9*tanh(40*sin(2*pi*(flo*time + ramp*(time/tref - floor(time/tref) - 0.5)) + 0.3))
rlo0 lo0 0 1meg

.control
set num_threads=1
tran 1p 400n 0 1p
set from = 20n
set periods = 4
set middle = 0.9
.include ../../bench/measure_lock_error.inc
.endc

.end
