# lo_ctrl design notes

## 1 Design

lo_ctrl runs in the ref domain, apart from the edge counter, which is clocked
by div. The counter takes the window gate through two flip-flops and returns
a busy flag, also through two flip-flops. The ref side reads the 13-bit count
only after busy has fallen, and the count stays frozen until the next gate,
so the bus needs no synchronizer of its own. A missing div is seen as busy
never rising in a window, or never falling within 32 reference cycles.

## 2 Failures met

The first cut had the two faults below, and both are fixed in the RTL.

| Fault | Cause | Fix |
|---|---|---|
| inj_en and cal_done rose one cycle before code showed the last SAR decision | code and the DAC outputs are registered from the SAR register, so they lag it by one ref cycle | The sequencer passes through one extra state after the tenth decision, so code, dac_t, dac_b, cal_done and inj_en change on the same ref edge |
| The reference port could not be named ref | ref is a reserved word in SystemVerilog, and both Icarus (-g2012) and slang reject it | The port is named ref_clk. d_cosim maps ports by position, so the SPICE net keeps the name ref |

## 3 Failures met in the whole-circuit bench

| Fault | Cause | Fix |
|---|---|---|
| In the top bench the second run (after the trim run) started with lo_ctrl in the state where the first run had left it, so cal_start had no effect and the code never moved | The Icarus model under d_cosim keeps its own time and state when ngspice resets the circuit between two `tran` runs | The top bench uses a Verilator model of lo_ctrl (rtl/lo_ctrl_cosim.v, built by `ngspice vlnggen` in the Makefile), which starts again at time 0 after each reset. The Icarus build is kept for the logic bench |
| lock_err_ppm at ss read 112 ppm, and 40 ppm at tt and ff, with the ring locked | The error was read over one reference period with the default time step, so the timing scatter of two edge crossings (a few ps) was divided by 79 ns | The error is read over four whole reference periods (128 lo[0] cycles) with a 20 ps step limit. That cut the scatter to a few ppm at tt and ff, but ss still read 48.7 ppm (signoff sim, top bench at tt, ss and ff, 2026-12-20), because the window began 1.0 us after inj_en while the DAC was still settling from the wake (see the starve_dac notes). The window now begins 2.0 us after inj_en, the settling time that the specification allows; see the results table for the figures of that run |
