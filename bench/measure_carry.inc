* ============================================================================
* measure_carry.inc  Frequency steps at the DAC's major carries
* ============================================================================

* Needs the vectors iout_below and iout_above (DAC output at codes 64k-1 and
* 64k, k = 1 to 15, in A) and mhz_per_ua (the ring's gain). Prints each step
* and the smallest and largest in MHz, or an error and no figure when an
* input is missing or out of range.
let valid = (length(iout_below) eq 15) & (length(iout_above) eq 15) & (mhz_per_ua gt 0)
let valid = valid & (vecmin(iout_below) gt 0) & (vecmax(iout_below) lt 0.001)
let valid = valid & (vecmin(iout_above) gt 0) & (vecmax(iout_above) lt 0.001)
if valid = 0
  echo "Error: carry measure needs 15 positive currents below 1 mA on each side and a positive gain"
  quit 1
end
let steps = (iout_above - iout_below)*1e6*mhz_per_ua
let k = 0
while k < 15
  let carry = k + 1
  let step  = steps[k]
  echo "carry $&carry: step $&step MHz"
  let k = k + 1
end
let step_min = vecmin(steps)
let step_max = vecmax(steps)
echo "step_min_mhz = $&step_min"
echo "step_max_mhz = $&step_max"
