Known-answer case for bench/measure_lock_error.inc
* ============================================================================
* measure_lock_error.sp  Ideal lo0 a set number of ppm off 403.52 MHz
* ============================================================================

* lo0 runs ppm off 32 times the reference, and its phase jumps back by ramp
* cycles at every reference edge, the sawtooth of a ring locked with a
* detuning. scatter (deg) moves every rise of a reference period late by one
* value a period when spread is 1, and lo0 stops for 10 ns at tdead. The test
* runner replaces the parameters.
.param ppm = 10
.param ramp = 0
.param spread = 0
.param tdead = 1
.param flo = {403.52e6*(1 + ppm*1e-6)}
.param tref = {32/403.52e6}
blo0 lo0 0 v = time > tdead && time < tdead + 10n ? 0 : 0.9 + 0.9*tanh(40*sin(2*pi*(flo*time + ramp*(time/tref - floor(time/tref) - 0.5) - spread*v(scatter)/360) + 0.3))
rlo0 lo0 0 1meg

* 0.30 deg rms, Gaussian draws of seed 1 scaled to that rms
vscatter scatter 0 pwl(
+ 0 0.44 {20n+1*tref} 0.44 {20n+1*tref+1p} 0.49 {20n+2*tref} 0.49
+ {20n+2*tref+1p} 0.02 {20n+3*tref} 0.02 {20n+3*tref+1p} -0.26 {20n+4*tref} -0.26
+ {20n+4*tref+1p} -0.37 {20n+5*tref} -0.37 {20n+5*tref+1p} 0.01 {20n+6*tref} 0.01
+ {20n+6*tref+1p} -0.35 {20n+7*tref} -0.35 {20n+7*tref+1p} -0.49 {20n+8*tref} -0.49
+ {20n+8*tref+1p} 0.07 {20n+9*tref} 0.07 {20n+9*tref+1p} 0.05 {20n+10*tref} 0.05
+ {20n+10*tref+1p} 0.19 {20n+11*tref} 0.19 {20n+11*tref+1p} -0.31 {20n+12*tref} -0.31
+ {20n+12*tref+1p} 0.0 {20n+13*tref} 0.0 {20n+13*tref+1p} -0.02 {20n+14*tref} -0.02
+ {20n+14*tref+1p} -0.51 {20n+15*tref} -0.51 {20n+15*tref+1p} 0.18 {20n+16*tref} 0.18
+ {20n+16*tref+1p} 0.11)
rscatter scatter 0 1meg

.control
set num_threads=1
tran 2p 1.4u 0 2p
set from = 20n
set periods = 16
set middle = 0.9
.include ../../bench/measure_lock_error.inc
.endc

.end
