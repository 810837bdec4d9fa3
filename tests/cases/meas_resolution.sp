Known-answer case for the resolution of meas
* ============================================================================
* meas_resolution.sp  One ramp edge at a known time
* ============================================================================

* The edge crosses 0.9 V at tcross. The test runner replaces its value here
* and in the control block, where a variable set by set would keep only
* seven digits.
.param tcross = 1.2345679412e-06
vramp ramp 0 pwl(0 0 {tcross - 50f} 0 {tcross + 50f} 1.8)
rramp ramp 0 1k

.control
set num_threads=1
tran 1p 1.3u 0 10p
meas tran edge when v(ramp)=0.9 rise=1
let error_fs = (edge - 1.2345679412e-06)*1e15
echo "error_fs = $&error_fs"
.endc

.end
