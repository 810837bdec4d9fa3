* ilro8 free-running frequency at the model's fit and check codes
* ============================================================================
* model_ring.sp  Ring runs of the model bench
* ============================================================================

* ----------------------------------------------------------------------------
* Include
* ----------------------------------------------------------------------------
* model/model_bench.py puts signoff's corner header and cell netlist in
* place of the first two lines and makes the other paths absolute.
.include header.spice
.include cells.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../ip/lo_core.sp
.include pa_slice.sp

.include harness.inc
.include dut_lo_core.inc
.include controls.inc
.include code.inc

* Ring started from one side of the twist, with its starved rails at their
* running level so that they do not kick the bias
.ic v(xdut.ph0)=0 v(xdut.ph4)={vdd}
.include rail_start.inc

* Corner supply and temperature. The bench script drops the header's .temp,
* which would override every later temperature, and sets tsim to it.
.param tsim = 27
.option temp = {tsim}
.csparam vfit = {vdd}
.csparam tfit = {tsim}

* ----------------------------------------------------------------------------
* Control
* ----------------------------------------------------------------------------
* Four fit codes, the three check codes (0, 512 and 1023, never used by the
* fit), and fit code 400 twice more, 20 mV up on every supply and 10 C warmer.
* Each run reads 20 lo0 cycles from 140 ns, as range_low does, which takes
* 66 ns at 306 MHz. The first run at code 400 also reads the eight
* phase steps, each phase's time being the mean of its first ten crossings.
.control
set num_threads=1
set numdgt=10
save lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7

compose codes values 16 400 656 1008 0 512 1023 400 400
compose shifts values 0 0 0 0 0 0 0 0.02 0
compose warmer values 0 0 0 0 0 0 0 0 10
let vnom   = vfit
let tnom   = tfit
let middle = vnom/2

let run = 0
while run < 9
  let code_run = codes[run]
  let vdd_run  = vnom + shifts[run]
  let temp_run = tnom + warmer[run]
  alterparam code = $&code_run
  alterparam vdd  = $&vdd_run
  alterparam tsim = $&temp_run
  reset
  let first = -1
  let last  = -1
  tran 20p 215n 0 50p
  meas tran first when v(lo0)=$&middle rise=1  td=140n
  meas tran last  when v(lo0)=$&middle rise=21 td=140n
  if last > first
    let f_run_mhz = 20e-6/(last-first)
  else
    echo "error: lo0 has fewer than 21 rising edges after 140 ns at code $&code_run"
    quit 1
  end
  print code_run vdd_run temp_run f_run_mhz

  if run = 1
    let period = (last-first)/20
    foreach k 0 1 2 3 4 5 6 7
      let start = first + ($k/8 - 1/16)*period
      let sum = 0
      let n = 1
      while n <= 10
        let edge = -1
        meas tran edge when v(lo$k)=$&middle rise=$&n td=$&start
        if edge < start
          echo "error: lo$k has fewer than ten crossings after 140 ns"
          quit 1
        end
        let sum = sum + edge
        let n = n + 1
      end
      let mean$k = sum/10
    end
    foreach k 0 1 2 3 4 5 6
      let next = $k + 1
      let offset_run_deg = (mean$&next - mean$k)/period*360 - 45
      print offset_run_deg
    end
    let offset_run_deg = (mean0 + period - mean7)/period*360 - 45
    print offset_run_deg
  end
  let run = run + 1
end

* run time for the CPU record
rusage everything
.endc

.end
