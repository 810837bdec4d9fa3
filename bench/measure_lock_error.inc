* ============================================================================
* measure_lock_error.inc  Locked frequency error and phase drift of lo0
* ============================================================================

* Needs the variables from (a reference edge), periods (whole reference
* periods to read) and middle (threshold). The reference period is computed
* here, because a number passed through a variable keeps only the digits
* that numdgt prints. The frequency is the
* least-squares slope of every lo0 rise over the window against its index,
* and lock_err_ppm its distance from 32 times the reference. The phase
* drift is read once per reference period at the same ring cycle, so the
* sawtooth of sub-harmonic locking stays out of it, and phase_drift_deg is
* the largest distance of a sample from the first in degrees of the locked
* period.
let tref  = 1/12.61e6
let edges = 32*$periods
let sum_k  = 0
let sum_t  = 0
let sum_kt = 0
let sum_kk = 0
let last = $from
let k = 0
while k < edges
  let rise = k + 1
  meas tran edge when v(lo0)=$middle rise=$&rise td=$from
  if edge le last
    echo "Error: lo0 rise $&rise after $from is missing"
    quit 1
  end
  let last   = edge
  let offset = edge - $from
  let sum_k  = sum_k + k
  let sum_t  = sum_t + offset
  let sum_kt = sum_kt + k*offset
  let sum_kk = sum_kk + k*k
  let k = k + 1
end
let period = (edges*sum_kt - sum_k*sum_t)/(edges*sum_kk - sum_k*sum_k)
let lock_err_ppm = abs(tref/32/period - 1)*1e6
echo "lock_err_ppm = $&lock_err_ppm"

let tring = tref/32
let drift = 0
let first = 0
let n = 0
while n <= $periods
  let tsample = $from + n*tref
  meas tran edge when v(lo0)=$middle rise=1 td=$&tsample
  let phase = (edge - tsample)/tring*360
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
