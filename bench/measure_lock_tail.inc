* ============================================================================
* measure_lock_tail.inc  Final phase of one lock run
* ============================================================================

* Needs the list phases (one unwrapped sample a reference period, deg) and
* the variable last (index of its last sample, counted from 0). Leaves the
* variables final (mean of the last four samples) and spread (largest
* distance of those four from final).
if $#phases <> $last + 1
  echo "Error: $#phases phase samples where $last + 1 were expected"
  quit 1
end
let count = $last + 1
let final = 0
let n = count - 3
while n <= count
  let final = final + $phases[$&n]/4
  let n = n + 1
end
let spread = 0
let n = count - 3
while n <= count
  let distance = abs($phases[$&n] - final)
  if distance > spread
    let spread = distance
  end
  let n = n + 1
end
set final = $&final
set spread = $&spread
