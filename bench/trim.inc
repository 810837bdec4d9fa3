* ============================================================================
* trim.inc  Free-running trim of the code to 403.52 MHz
* ============================================================================

* One secant step on the manual code, injection off, two free-running runs.
* The deck sets the variables trim_from and trim_stop, the start of a window
* of 20 lo0 cycles and the run length. Leaves the variables code_trim, f_trim
* (its estimated frequency) and slope (MHz per code) for the deck. Values are
* kept in variables because a vector dies with the plot of its run.
set target = 403.52
set code_one = 512
echo "trim: run 1 at code $code_one"
alterparam code = $code_one
reset
tran 20p $trim_stop 0 50p
let trim_a = 0
let trim_b = 0
meas tran trim_a when v(lo0)=0.9 rise=1  td=$trim_from
meas tran trim_b when v(lo0)=0.9 rise=21 td=$trim_from
if trim_b le trim_a
  echo "Error: trim run at code $code_one has no 21 lo0 rises after $trim_from s"
  quit 1
end
let f_one = 20e-6/(trim_b-trim_a)
set f_one = $&f_one

* 0.12 MHz per code is the typical slope, good enough for the second point
let code_two = $code_one + floor(($target - f_one)/0.12 + 0.5)
if code_two > 1023
  let code_two = 1023
end
if code_two < 0
  let code_two = 0
end
if code_two = $code_one
  let code_two = $code_one + 8
end
set code_two = $&code_two
echo "trim: run 2 at code $code_two"
alterparam code = $code_two
reset
tran 20p $trim_stop 0 50p
let trim_a = 0
let trim_b = 0
meas tran trim_a when v(lo0)=0.9 rise=1  td=$trim_from
meas tran trim_b when v(lo0)=0.9 rise=21 td=$trim_from
if trim_b le trim_a
  echo "Error: trim run at code $code_two has no 21 lo0 rises after $trim_from s"
  quit 1
end
let f_two = 20e-6/(trim_b-trim_a)

let slope     = (f_two - $f_one)/($code_two - $code_one)
let code_trim = $code_two + floor(($target - f_two)/slope + 0.5)
if code_trim > 1023
  let code_trim = 1023
end
if code_trim < 0
  let code_trim = 0
end
let f_trim = f_two + slope*(code_trim - $code_two)
set code_trim = $&code_trim
set f_trim = $&f_trim
set slope = $&slope
echo "trim code $code_trim, about $f_trim MHz, slope $slope MHz per code"
