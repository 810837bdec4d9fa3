* ============================================================================
* measure_settle.inc  Settling time of one lock run
* ============================================================================

* Needs the list phases (one sample a reference period from tfirst, deg),
* and the variables last, final, tfirst, tinj and tref. settle_us runs from
* inj_en to the first sample after the last one more than 2 deg from final,
* each taken modulo 360. Sample 0 is free-running and never counts. A run
* whose last two samples are not both within 2 deg has not shown a settled
* phase and reports 99, which fails the 2 us row.
if $#phases <> $last + 1
  echo "Error: $#phases phase samples where $last + 1 were expected"
  quit 1
end
let bad = 0
let n = 1
while n <= $last
  let j = n + 1
  let error = $phases[$&j] - $final
  let error = error - 360*floor((error + 180)/360)
  if abs(error) > 2
    let bad = n
  end
  let n = n + 1
end
let settle_us = ($tfirst + (bad + 1)*$tref - $tinj)*1e6
if bad >= $last - 1
  let settle_us = 99
end
echo "settle_us = $&settle_us"
