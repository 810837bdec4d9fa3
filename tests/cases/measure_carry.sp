Known-answer case for bench/measure_carry.inc
* ============================================================================
* measure_carry.sp  Set DAC currents and ring gain for the carry measure
* ============================================================================

* Every carry adds 10 nA except carry 4 (30 nA) and carry 9 (-5 nA). The
* test runner replaces the set lines below to move or drop them.
r1 a 0 1k
v1 a 0 1

.control
set num_threads=1
op
set below = ( 1.0e-6 1.1e-6 1.2e-6 1.3e-6 1.4e-6 1.5e-6 1.6e-6 1.7e-6 1.8e-6 1.9e-6 2.0e-6 2.1e-6 2.2e-6 2.3e-6 2.4e-6 )
set above = ( 1.01e-6 1.11e-6 1.21e-6 1.33e-6 1.41e-6 1.51e-6 1.61e-6 1.71e-6 1.795e-6 1.91e-6 2.01e-6 2.11e-6 2.21e-6 2.31e-6 2.41e-6 )
set gain = 10
let iout_below = vector(15)
let iout_above = vector(15)
let k = 0
while k < 15
  let j = k + 1
  let iout_below[k] = $below[$&j]
  let iout_above[k] = $above[$&j]
  let k = k + 1
end
let mhz_per_ua = $gain
.include ../../bench/measure_carry.inc
.endc

.end
