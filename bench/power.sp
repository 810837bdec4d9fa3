* ilro8 core power when locked at the typical corner
* ============================================================================
* power.sp  Locked power of ring, network, DAC and buffers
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
.include code.inc

* Ring started from one side of the twist, injection off, with its starved
* rails at their running level so that they do not kick the bias
.ic v(xdut.ph0)=0 v(xdut.ph4)={vdd}
.include rail_start.inc

* ----------------------------------------------------------------------------
* Control
* ----------------------------------------------------------------------------
* Trimmed, then injected from half a reference period in. Power is the
* average of the vdda and vddb currents over four whole reference periods
* from the third injection, so the injection and the sawtooth are counted in
* full and the residual of the lock transient moves the frequency by far
* less than 0.1 %. vdda also carries the 10 uA reference. f_locked_mhz is
* taken over three whole reference periods. With the rails started at their
* running level the trims read from 140 ns, as range_low does.
.control
set num_threads=1
save lo0 vvdda#branch vvddb#branch
set trim_from = 140n
set trim_stop = 202n
.include trim.inc
let tinj  = 20n + 0.5/12.61e6
let tstop = 20n + 7/12.61e6
set tinj = $&tinj
set tstop = $&tstop
alterparam code = $code_trim
alterparam injon = 1
alterparam tinj = $tinj
reset
tran 20p $tstop 0 50p
let from = 20n + 3/12.61e6
meas tran supply find v(vdda) at=$&from
meas tran idda avg vvdda#branch from=$&from to=$tstop
meas tran iddb avg vvddb#branch from=$&from to=$tstop
meas tran edge_a when v(lo0)=0.9 rise=1   td=$&from
meas tran edge_b when v(lo0)=0.9 rise=97 td=$&from
let f_locked = 96e-6/(edge_b-edge_a)
let core_mw  = -(idda + iddb)*supply*1e3
let vdda_mw  = -idda*supply*1e3
let vddb_mw  = -iddb*supply*1e3
echo "f_locked_mhz = $&f_locked"
echo "core_mw = $&core_mw"
echo "vdda_mw = $&vdda_mw"
echo "vddb_mw = $&vddb_mw"

* run time for the CPU record
rusage everything
.endc

.end
