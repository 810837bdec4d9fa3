* ============================================================================
* measure_lock_error.inc  Locked frequency error and phase drift of lo0
* ============================================================================

* Needs the variables from (a reference edge), periods (whole reference
* periods to read) and middle (threshold). The reference period is computed
* here, because a number passed through a variable keeps only the digits
* that numdgt prints. Every lo0 rise in the window enters one least-squares
* fit, with an intercept of its own for each of the 32 ring cycles of a
* reference period and one common slope against the period index, so the
* sawtooth of sub-harmonic locking, which repeats every period, cannot bias
* it. lock_err_ppm is that period's distance from the reference period. The
* phase drift is read once per reference period as the mean phase of the 32
* rises that follow its edge, so the sawtooth repeats in every sample, and
* phase_drift_deg is the largest distance of a sample from the first in
* degrees of the locked period. The last sample needs a reference period
* after the window.
*
* A rise more than one and a half ring periods after the one before counts
* as missing, because a skipped rise would shift every later rise into the
* wrong ring cycle of the fit.
let tref  = 1/12.61e6
let tring = tref/32
let edges = 32*$periods
let mean_n = ($periods - 1)/2
let sum_nt = 0
let sum_nn = 0
let last = $from
let k = 0
while k < edges
  let rise = k + 1
  meas tran edge when v(lo0)=$middle rise=$&rise td=$from
  if edge le last
    echo "Error: lo0 rise $&rise after $from is missing"
    quit 1
  end
  if edge - last gt 1.5*tring
    echo "Error: lo0 rise before rise $&rise after $from is missing"
    quit 1
  end
  let last   = edge
  let n      = floor(k/32)
  let sum_nt = sum_nt + (n - mean_n)*(edge - $from)
  let sum_nn = sum_nn + (n - mean_n)^2
  let k = k + 1
end
let period = sum_nt/sum_nn
let lock_err_ppm = abs(tref/period - 1)*1e6
echo "lock_err_ppm = $&lock_err_ppm"

let drift = 0
let first = 0
let n = 0
while n <= $periods
  let tsample = $from + n*tref
  let sum = 0
  let last = tsample
  let m = 1
  while m <= 32
    meas tran edge when v(lo0)=$middle rise=$&m td=$&tsample
    if edge le last
      echo "Error: lo0 rise $&m after the drift sample at $&tsample s is missing"
      quit 1
    end
    let last = edge
    let sum = sum + edge - (m - 1)*tring
    let m = m + 1
  end
  let phase = (sum/32 - tsample)/tring*360
  if n = 0
    let first = phase
  end
  let distance = phase - first
  let distance = abs(distance - 360*floor((distance + 180)/360))
  if distance > drift
    let drift = distance
  end
  let n = n + 1
end
echo "phase_drift_deg = $&drift"
