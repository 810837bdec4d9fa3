# lo_ctrl design notes

## 1 Design

lo_ctrl runs in the ref domain, apart from the edge counter, which is clocked
by div. The counter takes the window gate through two flip-flops and returns
a busy flag, also through two flip-flops. The ref side reads the 13-bit count
only after busy has fallen, and the count stays frozen until the next gate,
so the bus needs no synchronizer of its own. A missing div is seen as busy
never rising in a window, or never falling within 32 reference cycles.

A search that ends at a rail raises cal_fail when its last count is at most
4031 at code 1023, which the last window measured itself, or at least 4042
at code 1, the last code measured before 0. A count is within one of the
true value and worth 0.1 MHz, so either proves the rail more than 0.3 MHz
from 403.52 MHz (the low side allows another 3 counts for the step from
code 0 to 1, at most 0.3 MHz by the DAC's step limit), and a part that
reaches the target within 0.3 MHz at its rail is never flagged. A part just
beyond that (by up to 0.1 MHz at 1023 and 0.4 MHz at 0) ends with cal_done.

## 2 Failures met

The first cut had the three faults below, and all are fixed in the RTL.

| Fault | Cause | Fix |
|---|---|---|
| inj_en and cal_done rose one cycle before code showed the last SAR decision | code and the DAC outputs are registered from the SAR register, so they lag it by one ref cycle | The sequencer passes through one extra state after the tenth decision, so code, dac_t, dac_b, cal_done and inj_en change on the same ref edge |
| The reference port could not be named ref | ref is a reserved word in SystemVerilog, and both Icarus (-g2012) and slang reject it | The port is named ref_clk. d_cosim maps ports by position, so the SPICE net keeps the name ref |
| A part whose 403.52 MHz lay above f(1023) or below f(0) ended its search at the rail with cal_done and no flag (design review D8) | The SAR judged each bit alone and never whether the final code reached the target | The last decision also checks the rail rule of section 1. Such a search raises cal_fail, holds the rail code and leaves inj_en low, with no extra window, so it still ends 3.22 ms after cal_start. The lo_ctrl port list is unchanged |

## 3 Failures met in the whole-circuit bench

| Fault | Cause | Fix |
|---|---|---|
| In the top bench the second run (after the trim run) started with lo_ctrl in the state where the first run had left it, so cal_start had no effect and the code never moved | The Icarus model under d_cosim keeps its own time and state when ngspice resets the circuit between two `tran` runs | The top bench uses a Verilator model of lo_ctrl (rtl/lo_ctrl_cosim.v, built by `ngspice vlnggen` in the Makefile), which starts again at time 0 after each reset. The Icarus build is kept for the logic bench |
| lock_err_ppm at ss read 112 ppm, and 40 ppm at tt and ff, with the ring locked | The error was read over one reference period with the default time step, so the timing scatter of two edge crossings (a few ps) was divided by 79 ns | The error is read over four whole reference periods (128 lo[0] cycles) with a 20 ps step limit. That cut the scatter to a few ppm at tt and ff, but ss still read 48.7 ppm (signoff sim, top bench at tt, ss and ff, 2026-12-20), because the window began 1.0 us after inj_en while the DAC was still settling from the wake (see the starve_dac notes). The window now begins 2.0 us after inj_en, the settling time that the specification allows; see the results table for the figures of that run |

## 4 Logic bench

tests/logic/lo_ctrl_tb.sv runs lo_ctrl in Icarus, with div from the
real-number model or, where a count must be exact, from a generator that
puts a set number of edges in each window, half a period clear of the gate
edges. The model's fits for the cases are in tests/cases/logic. Each case
prints one line, each failed check one more, and the bench ends with the
figure failures. tests/logic/lo_ctrl_reset_tb.sv resets lo_ctrl with every
input driven, with div and code_manual unknown, and during a search, and
counts the output bits that are not 0 or 1 (reset_unknowns). Both run from
tests/logic/run.sh, the logic bench of signoff/ilro8.toml.

The cases and their results are listed below (signoff sim
signoff/ilro8.toml logic, 2026-12-21: failures 0, reset_unknowns 0, 55 s
of CPU).

| Case | Checks | Result |
|---|---|---|
| count_4035_then_4036 | Counts of exactly 4035 and 4036 alternate from the first window. 4035 must keep its bit and 4036 clear it | code 682 |
| count_4036_then_4035 | The same from 4036 | code 341 |
| count_above_4095 | 4800 edges in the first window must not wrap, and clear bit 9 | code 511 |
| missing_div | No edge in the third window must give cal_fail and keep code 640 | met |
| rail_1023_count_4031, rail_1023_count_4032 | Every window counts 4031 (flagged) or 4032 (not flagged) | met |
| rail_0_count_4042, rail_0_count_4041 | Every window counts 4042 (flagged) or 4041 (not flagged) | met |
| target_above_range | With f(1023) at 352 MHz, cal_fail at code 1023 within 3.5 ms | 3.22 ms |
| target_below_range | With f(0) at 410 MHz, cal_fail at code 0 within 3.5 ms | 3.22 ms |
| target_just_below_f1023, target_just_above_f0 | f(1023) 403.35 MHz and f(0) 403.70 MHz are within reach and are not flagged | met |
| calibrate_typical, calibrate_slow, calibrate_fast | Typical fit, and ranges of 350 to 433 MHz and 325 to 480 MHz. cal_done within 3.5 ms and 0.3 MHz, ready 32 periods after inj_en, model locked | 403.514, 403.582 and 403.547 MHz, 3.22 ms |
| track_corrects | vdda moved 20 mV (4 MHz) in sleep and a wake with track. The first count is corrected until a count lies within 2 of 4035, with no search | counts 4075 to 4036 in three windows, 403.592 MHz, locked |
| track_falls_back_to_search | The same shift on a ring far from proportional to its current (300 MHz plus 3.93 MHz per uA). Four windows out of tolerance, then the full search | 403.555 MHz, locked |
| sleep_wake | en low and code held in sleep, inj_en 8 cycles after en at wake, ready 32 periods after inj_en | met |
| manual | code_manual on code and the DAC at every cycle of a search, all 1024 codes decoded, code back to the search result after manual | met |

The planted fault tests/faults/sar_clear_at_window.patch (a bit cleared at
a count of 4035) fails 31 checks in four cases of the bench
(count_4035_then_4036, count_4036_then_4035, count_above_4095 and
missing_div), from run.sh on a patched copy, 2026-12-21.
