Known-answer case for bench/measure_lock_tail.inc and measure_settle.inc
* ============================================================================
* measure_settle.sp  Set phase samples for the lock measures
* ============================================================================

* Twelve samples, one a reference period from tfirst, converging on 50 deg.
* Sample 4 is the last one more than 2 deg away, so the phase has settled
* from sample 5, 4.5 reference periods after inj_en. The test runner
* replaces the set lines below.
r1 a 0 1k
v1 a 0 1

.control
set num_threads=1
op
set phases = ( 100 80 65 57 53 51.5 50.5 50.2 49.9 50.1 50.0 49.9 )
set last = 11
set tref = 79.3e-9
set tfirst = 30e-9
set tinj = 69.65e-9
.include ../../bench/measure_lock_tail.inc
echo "final_deg = $final"
echo "spread_deg = $spread"
.include ../../bench/measure_settle.inc
.endc

.end
