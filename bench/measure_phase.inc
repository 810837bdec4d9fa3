* ============================================================================
* measure_phase.inc  Adjacent-phase steps over one reference period
* ============================================================================

* Needs the vectors from (window start), tring (locked ring period) and
* middle (threshold). Each phase's time is the mean of its 32 rising
* crossings after the first lo0 rise in the window, and a step is the time
* from phase k to phase k+1 in degrees of tring. Prints, for lo and for the
* ring nodes, the mean of (step - 45)^2 and the step farthest from 45 deg.
meas tran anchor when v(lo0)=$&middle rise=1 td=$&from
let first_pass = 1
foreach node lo xdut.ph
  let mean0 = 0
  let mean1 = 0
  let mean2 = 0
  let mean3 = 0
  let mean4 = 0
  let mean5 = 0
  let mean6 = 0
  let mean7 = 0
  foreach k 0 1 2 3 4 5 6 7
    let start = anchor + ($k/8 - 1/16)*tring
    let sum = 0
    let n = 1
    while n <= 32
      meas tran edge when v($node$k)=$&middle rise=$&n td=$&start
      let sum = sum + edge
      let n = n + 1
    end
    let mean$k = sum/32
  end
  let squares = 0
  let worst = 0
  let step0 = (mean1 - mean0)/tring*360
  let step1 = (mean2 - mean1)/tring*360
  let step2 = (mean3 - mean2)/tring*360
  let step3 = (mean4 - mean3)/tring*360
  let step4 = (mean5 - mean4)/tring*360
  let step5 = (mean6 - mean5)/tring*360
  let step6 = (mean7 - mean6)/tring*360
  let step7 = (mean0 - mean7 + tring)/tring*360
  foreach k 0 1 2 3 4 5 6 7
    let squares = squares + (step$k - 45)^2
    if abs(step$k - 45) > abs(worst)
      let worst = step$k - 45
    end
  end
  let dev_ms = squares/8
  if first_pass = 1
    echo "dev_ms_deg2 = $&dev_ms"
    echo "worst_step_deg = $&worst"
  else
    echo "ph_dev_ms_deg2 = $&dev_ms"
    echo "ph_worst_step_deg = $&worst"
  end
  let first_pass = 0
end
