Known-answer case for bench/trim.inc
* ============================================================================
* measure_trim.sp  Ideal lo0 whose frequency is linear in the code
* ============================================================================

* lo0 runs at base + gain x code MHz. The test runner replaces the two
* parameters.
.param base = 350
.param gain = 0.1
.param code = 512
.param fhz  = {(base + gain*code)*1e6}
vlo0 lo0 0 pulse(0 1.8 1n 10p 10p {0.5/fhz - 10p} {1/fhz})
rlo0 lo0 0 1meg

.control
set num_threads=1
set trim_from = 30n
set trim_stop = 110n
.include ../../bench/trim.inc
echo "code_trim = $code_trim"
echo "f_trim = $f_trim"
echo "slope = $slope"
.endc

.end
