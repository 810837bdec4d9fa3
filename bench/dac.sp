* ilro8 frequency steps at the DAC's major carry transitions
* ============================================================================
* dac.sp  Frequency step at each thermometer carry
* ============================================================================

* ----------------------------------------------------------------------------
* Include
* ----------------------------------------------------------------------------
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../ip/delay_cell.sp
.include ../ip/phase_net.sp
.include ../ip/ring_core.sp
.include ../ip/starve_dac.sp
.include ../ip/pulse_slimmer.sp
.include ../ip/phase_buffer.sp
.include ../ip/tap_dummy.sp
.include ../ip/lo_core.sp
.include pa_slice.sp

.param vdd = 1.8
.include harness.inc
.include dut_lo_core.inc
.include controls.inc

* Ring started from one side of the twist, injection off
.include dac_codes.inc

.ic v(xdut.ph0)=0 v(xdut.ph4)={vdd}

* ----------------------------------------------------------------------------
* Control
* ----------------------------------------------------------------------------
* The code below a carry is held 170 ns after its 63 LSB jump and measured
* over 20 lo0 cycles from 110 ns. The code above it follows a 1 LSB step, is
* held 80 ns and measured over 16 cycles from 30 ns. A 100 ns dwell left a
* slow tail of the jump in the reading (see the DAC design notes).
.control
set num_threads=1
save lo0
tran 20p 3.75u 0 50p
let step_min = 1e3
let step_max = -1e3
let k = 0
while k < 15
  let index = 0
  while index < 2
    let from = k*250n + 110n + index*90n
    if index = 0
      meas tran edge_a when v(lo0)=0.9 rise=1  td=$&from
      meas tran edge_b when v(lo0)=0.9 rise=21 td=$&from
      let f_below = 20e-6/(edge_b-edge_a)
    else
      meas tran edge_a when v(lo0)=0.9 rise=1  td=$&from
      meas tran edge_b when v(lo0)=0.9 rise=17 td=$&from
      let f_above = 16e-6/(edge_b-edge_a)
    end
    let index = index + 1
  end
  let carry = f_above - f_below
  echo "carry $&k: $&f_below to $&f_above MHz, step $&carry"
  if carry < step_min
    let step_min = carry
  end
  if carry > step_max
    let step_max = carry
  end
  let k = k + 1
end
echo "step_min_mhz = $&step_min"
echo "step_max_mhz = $&step_max"

* run time for the CPU record
rusage everything
.endc

.end
