===========================
ilro8 Design Review Record
===========================

1 First review of the plan
==========================

The plan was reviewed before design work by reviewers who had only the
specification and the plan. Each fault below was shown with a concrete case,
and the plan was changed for each. No requirement was eased. The state column
says what has been run against the fault so far.

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 26 18 16

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
     - State
   * - R1
     - About 520 us of simulated time at 2 to 4 CPU minutes per us is far
       beyond the 120 minutes CI has.
     - Fatal
     - Lean benches of about 100 us in all: carries stepped in one
       transient, one trim per mismatch sample, 20 samples, 4+6 DAC, only
       measured nodes saved.
     - freerun prints ngspice's CPU seconds per simulated us, and every
       bench ends with its run time. ``make cpu-record`` writes the CPU
       record from the sign-off run.
     - Run, within the project's ceiling and over the 30-minute aim: the
       CI run of 33e51d7 took 42 min on 8 cores and 4.31 CPU hours
       (doc/cpu_time.md); it took 2 h 13 min and 12 CPU hours on 1b18aa2
   * - R2
     - A fan-out-4 first buffer stage has a threshold sigma near 23 mV,
       about 8 deg2 per step at ss against 2.25 deg2.
     - Fatal
     - First stage sized for matching (6 um2 of gate at L=0.5), tap and
       dummy moved behind it.
     - phase bench prints the steps at ph and at lo.
     - Run, row phase_sigma met: mean 0.598 deg2 at 0 C and 0.519 deg2
       at 70 C (CI run of fa23588)
   * - R3
     - With I0 at 2.3 times full scale and the target at code 512, an 18 %
       slow corner leaves f(1023) below 412 MHz.
     - Fatal
     - I0 twice full scale (2046 LSB), the ring's starve ratio set from the
       measured range at tt, ss and ff, and a DAC whose current no longer
       moves with the corner.
     - freerun rows at tt, ss and ff.
     - Run, rows met: f(0) at most 350.5 MHz, f(1023) at least 432.9 MHz
       (CI run of fa23588); missed at four crossed corners (D6)
   * - R4
     - At 25 fF and 9 kohm the network, not the starve current, sets the
       node, and the DAC moves the swing instead of the frequency.
     - Serious
     - Node near 70 fF (buffer gate) and starve current near 150 uA per
       cell.
     - ``make sweep`` records frequency and swing against starve current,
       with and without phase_net, at tt and ff.
     - Run, recorded in doc/starve_sweep.md (``make sweep``, 2026-12-20)
   * - R5
     - A weak injection (17 deg per edge) makes settling depend on the start
       phase, so one arbitrary start passes or fails by chance.
     - Serious
     - Stronger injection devices and a wider slimmer pulse.
     - lock bench runs each code from an arbitrary start and from 180 deg
       off the lock point, and prints the worst.
     - Run, row lock_settle met: worst 0.516 us (CI run of fa23588)
   * - R6
     - Clearing a bit at a count of 4035 gives errors to minus (LSB + 0.1
       MHz), and a 12-bit counter wraps above 4095.
     - Serious
     - Clear only above 4035, 13-bit counter, asynchronous reset in the div
       domain, time-out with cal_fail.
     - Logic bench cases count_4035_then_4036, count_4036_then_4035,
       count_above_4095 and missing_div, with div from a generator that
       gives an exact count, the planted fault sar_clear_at_window, and
       the model's cal_error row.
     - Run, row logic_bench met: 4035 keeps its bit and 4036 clears it in
       both orders, 4800 clears bit 9 without a wrap, and a window without
       div gives cal_fail with the code kept (``signoff sim
       signoff/ilro8.toml logic``, 2026-12-21). The planted fault fails
       31 checks in those four cases on a patched copy. cal_error is not
       built yet (listed)
   * - R7
     - 0.2 MHz per mV of vdda moves a held code out of the lock range after
       a few mV of drift between calibration and wake.
     - Serious
     - Tracking window on wake in lo_ctrl (see C3 and C4).
     - freerun at two supplies and temperatures, and the model bench
       shifting vdda by 20 mV.
     - Fixed: at each corner the model bench calibrates, shifts every
       supply by 20 mV, and wakes twice. A plain wake stays unlocked, and a
       wake with track high locks after the code moves by 28 (tt), -14 (ss)
       and 32 (ff) codes (signoff sim of the model bench at tt, ss and ff,
       2026-12-21). The measured sensitivity at code 400 is -0.199, +0.074
       and -0.229 MHz per mV and +0.18, +0.46 and +0.08 MHz per C, so the
       drift a held code tolerates is in the datasheet, section 9.
   * - R8
     - A 1/10 latch on the rails carries 1.5 to 3.5 times the starve current,
       so the cell stays latched or the latch sets the frequency.
     - Serious
     - Latch between the starved rails, sized by current.
     - startup bench from forced latched and all-equal states, power-up and
       wake at every corner.
     - Run, row startup met: worst 0.254 us at ss, 0.257 us under
       mismatch (CI run of fa23588)
   * - R9
     - At 0.3 MHz off the phase drifts 8.6 deg between injections, so a
       per-cycle reading never settles, and a one-cycle phase reading adds
       about 2.9 deg2 at the injected step.
     - Serious
     - settle_us sampled once per reference period at the same ring cycle,
       phase steps and lock_err_ppm over whole reference periods.
     - lock, phase and top benches as defined.
     - Run, rows met; function worst 9.66 ppm at ss with the error read
       from 1.0 us after inj_en (CI run of fa23588)

2 Second review of the plan
===========================

A second reading of the plan against the specification found the cases
below. None was simulated by the reviewers.

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 26 18 16

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
     - State
   * - C1
     - No bench runs the transistor prescaler, so a divider with one stage
       too many (divide by 64) halves every count and drives the SAR to
       code 1023 while every row passes.
     - Serious
     - The prescaler is in the freerun bench, and its division is a row.
       A driven prescaler bench covers the range with margin.
     - Row prescaler_ratio (lo0 cycles between div edges at codes 0 and
       1023, every corner), row prescaler_margin (driven bench), and the
       planted fault prescaler_extra_stage.
     - Fixed: both rows met and the planted fault caught, now by
       prescaler_margin (CI run of fa23588)
   * - C2
     - Without mismatch each 64-LSB unit beats the binary sum by one LSB,
       so the carry rows pass at any device size. A unit 2 % off gives a
       non-monotonic or a 0.37 MHz step.
     - Serious
     - Matching of the 64-LSB units is budgeted in starve_dac, and the
       nominal carry step is centred in the allowed window.
     - Rows carry_mismatch_monotonic and carry_mismatch_step on the DAC
       alone over 20 fixed-seed samples at tt, ss and ff, scaled by the
       largest ring slope.
     - Fixed: worst steps 0.042 and 0.297 MHz over 60 samples (CI run
       of fa23588)
   * - C3
     - A single proportional correction on wake can leave the ring 2.2 MHz
       off, outside the lock range, and inj_en then rises unlocked.
     - Serious
     - lo_ctrl repeats the count and correction until a count lands within
       2 of 4035, and falls back to the full SAR after four windows.
     - Logic bench cases track_corrects and track_falls_back_to_search,
       with vdda moved 20 mV (4 MHz) in sleep.
     - Run, row logic_bench met: the count went from 4075 to 4036 in three
       windows without a search, and on a ring far from proportional to
       its current four windows missed and the full search followed, both
       ending within 0.3 MHz and locked in the model (``signoff sim
       signoff/ilro8.toml logic``, 2026-12-21)
   * - C4
     - Nothing at the ports selects the tracking window or reports the end
       of wake, so a user cannot tell a locked LO from a free-running one.
     - Serious
     - Input track, sampled at wake, and output ready, raised 32 reference
       periods after inj_en.
     - Logic bench cases track_corrects, track_falls_back_to_search,
       sleep_wake and the three calibrate cases.
     - Run, row logic_bench met: ready 32 reference periods after inj_en
       in every case, inj_en only after the last tracking window, and the
       model locked when ready rose (``signoff sim signoff/ilro8.toml
       logic``, 2026-12-21)

3 Review of the first cut
=========================

The whole macro was built at typical and run at tt, ss and ff. Its
netlists, a free-running waveform at tt, the CI record and a few runs with
fixed-seed mismatch were read as a designer reads them at a review. No limit
was eased. The locked rows gained stability (D4), and the drawn core gained
its own locked row, phase_symmetry.

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 26 18 16

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
     - State
   * - D1
     - CI on c42027b took 7,052 s of the 7,200 s limit and 13.5 CPU hours
       (phase samples 59 %, top 19 %, lock 13 %, dac about 10 %), so any
       further bench pushes it past the limit.
     - Fatal
     - lo_core without the prescaler for benches that never read div; the
       dac bench from DC currents times the ring's gain; phase samples
       started near their own lock point; lock runs sharing one final
       phase; start-up runs that end at oscillation; the top bench trimmed
       on direct drive and read by a fit over every lo0 rise.
     - CPU record of the CI run (doc/cpu_time.md), at most 6 CPU hours and
       60 minutes on 8 cores, with each changed bench's figure before and
       after.
     - Met within the ceiling: 42 min and 4.31 CPU hours on the schematic
       core (CI run of 33e51d7); on the drawn core 48 min and 5.15 CPU
       hours (CI run of a8a6801), with top, lock, dac, lock_range and the
       range benches over their budgets since trims are read from 200 ns;
       the 30-minute aim is not met
   * - D2
     - Eight mismatch samples at ss read f(0) from 334 to 379 MHz and
       f(1023) from 434 to 477 MHz, a sigma near 3.5 %, from bias mirrors
       of 1.5 um2.
     - Serious
     - Bias mirrors and the cells' starve devices sized for at most 1 %
       sigma of free-running frequency.
     - Project rows on f(1023) at ss and f(0) at ff with fixed-seed
       mismatch, judged at mean less or plus 3 sigma.
     - Met: mean less 3 sigma 423.3 MHz at ff, mean plus 3 sigma 359.8
       MHz at tt, sigma 0.58 to 0.88 % (CI run of fa23588)
   * - D3
     - After a wake the series-stacked binary sources settled with a tail
       of about 16 LSB and 0.5 us at ss, so the locked phase drifted for
       about 1 us.
     - Serious
     - Binary cells without series stacks, split from shared feed devices
       (starve_dac notes).
     - The top bench reads from 1.0 us after inj_en and prints the lo0
       phase drift to its end, project row phase_drift (at most 2 deg).
     - Fixed: phase_drift at most 0.95 deg (ss), function 9.66 ppm
       read from 1.0 us after inj_en (CI run of fa23588)
   * - D4
     - The replica and follower loop on the 12 pF source gate line is a
       feedback amplifier with no stability run.
     - Serious
     - Loop-gain bench, compensation resized.
     - Row stability (dac_loop, phase margin at least 45 deg at every
       corner), wake step as cross-check.
     - Met: 51.7 deg at ff, 59.0 at tt, 66.0 at ss (CI run of
       fa23588); wake overshoot of vpb 0.2 to 18.9 %
   * - D5
     - With en high through a supply ramp the DAC output drifted 0.1 to
       0.2 % over a few microseconds.
     - Moderate
     - The cause was the poorly damped bias loop settling slowly (vpb moved
       0.12 mV), not the sources. The new compensation removed it.
     - bench/dac_wake.sp, drift from 1.27 us after en (the start of the
       first SAR window) to the end of the run.
     - Found and mended: 0.011, 0.018 and 0.008 % at tt, ss and ff on
       the first split DAC (starve_dac notes); not read again on the
       two-level split
   * - D6
     - Start-up ran without mismatch, the slimmer's lock range had no run,
       and the crossed corners had not been run.
     - Serious
     - Start-up under mismatch, a lock-range bench and row, the crossed
       corners run once.
     - Row startup_mismatch (5 samples at ss and ff), row lock_range,
       ``make crossed`` recorded in doc/crossed_corners.md.
     - Run: startup_mismatch 0.257 us, lock_range 1.92 MHz at ss (CI
       run of fa23588); the crossed corners miss the range at four
       crossings, listed as crossed_range
   * - D7
     - phase_net used res_high_po at w=1, not one of the kit's widths.
     - Moderate
     - A kit width with the length set again for about 9 kohm.
     - The drawn core's LVS and phase_symmetry, with the freerun and phase
       rows meanwhile.
     - Fixed: w=1.41, l=37.8 in the schematic (9.0 kohm at tt), drawn as
       two halves of l=18.9 in series; the drawn core matches in LVS,
       phase_symmetry reads 0.185, 0.268 and 0.172 deg at tt, ss and ff,
       and every row runs on its extraction (CI run of a8a6801)
   * - D8
     - A part whose 403.52 MHz lies above f(1023) or below f(0), for
       example f(1023) at 352 MHz or f(0) at 410 MHz, ends its search at
       code 1023 or 0 and raises cal_done with no flag.
     - Serious
     - cal_fail when the search ends at a rail and its last count shows
       that rail more than 0.3 MHz from the target, with the rail code
       held, inj_en low and no extra window (lo_ctrl design notes,
       section 1). The port list is unchanged.
     - Logic bench cases target_above_range and target_below_range on the
       model, the count limits at both rails from the generator, and two
       parts within reach at a rail that must not be flagged.
     - Fixed: both out-of-range parts raise cal_fail 3.22 ms after
       cal_start, and the parts within reach end with cal_done
       (``signoff sim signoff/ilro8.toml logic``, 2026-12-21)

4 Review of the revised plan
============================

The revised plan was reviewed against its budgets by one reviewer who had
only the specification and the plan, working each case by reading.

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 26 18 16

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
     - State
   * - E1
     - The first revision's budgets added up to 5.4 CPU hours against its
       own ceiling of 5, and no ceiling that the rows can meet fits 120
       minutes on a 2-core machine.
     - Fatal
     - Budgets recomputed from simulated time times the measured rate, a
       ceiling of 6 CPU hours and 60 minutes on 8 cores. A 2-core machine
       is out of reach and is not supported.
     - CPU record of each CI run.
     - Met: 4.31 CPU hours and 42 min (CI run of 33e51d7)
   * - E2
     - Forty phase samples at 0.46 us each need about 12,500 s at the
       slow, cold rate.
     - Fatal
     - Each sample's first injection placed at its lock point from its own
       trim, one process a sample.
     - Phase figure at one corner before and after (doc/cpu_time.md).
     - Met: 4,553 s for 40 samples (CI run of 33e51d7), figure before
       and after in doc/cpu_time.md
   * - E3
     - A part about 2 sigma off at 1 % sigma could not reach 403.52 MHz
       with a span set from the corners alone.
     - Serious
     - The range covers the corners plus 3 sigma of mismatch.
     - Range rows under fixed-seed mismatch (D2).
     - Met (D2)
   * - E4
     - Bracketing the lock range by codes needs long runs and resolves it
       only to one LSB.
     - Serious
     - One run about 1.5 MHz off, where the phase slips through every
       injection phase, read for the correction per injection.
     - Row lock_range.
     - Changed: the ring never slipped, because one injection corrects
       up to 170 deg, so the bench holds 2 MHz on each side and reports
       the held offset, 1.92 MHz at ss (CI run of fa23588), a lower bound
   * - E5
     - Four lock runs a corner from the worst start need about 2,600 s.
     - Serious
     - Budget 2,700 s, final phase read once the residual is well inside
       2 deg.
     - CPU record of the lock bench.
     - Met: 2,532 s for three corners (CI run of 33e51d7)

5 Review of the drawn and modelled macro
========================================

The macro with its drawn core, model, logic flow and datasheet was read at
review: the sign-off configuration and its pending list, the out-of-reach
records, the CI script, the netlists, the layout picture, the whole-macro
and DAC design notes, the datasheet and the CPU record. Review decks were
run on a copy of the project beside its own benches.

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 26 18 16

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
     - State
   * - G1
     - function read 34.6 ppm at ss, but a locked lo_core at ss read once
       a reference period scattered by 0.30 deg rms at the 50 ps step
       limit, so four-period fits of one run read 3.1 to 34.6 ppm. The
       figure was set by the simulator.
     - Serious
     - The top bench fits 16 reference periods from the first reference
       edge 0.65 us after inj_en, once the phase has settled, and ends its
       main run one ring cycle after the window. Known-answer cases of the
       fit with a clean 10 ppm error of both signs and with 0.3 deg of
       seeded scatter a period.
     - Seven windows shifted across one locked run at ss (whole-macro
       design notes, section 3), and function at tt, ss and ff.
     - Met: function 1.21, 0.67 and 0.35 ppm at tt, ss and ff (CI run
       of 2fc623d), floor 3.21 ppm at ss over seven shifted windows of
       that bench (whole-macro design notes, section 3)
   * - G2
     - The lock range bench read the narrower edge at 0.38, 0.42, 0.53
       and -0.27 MHz at four crossings, while the two edges added up to
       3.7 to 4.2 MHz.
     - Serious
     - The probes read their free-running drift from 5 ns, while the ring
       still ran about 5 MHz fast during start-up, which moved one edge up
       and the other down. They now read it from 200 ns, unwrap by the
       ring's own period, and fail a run whose drift has not settled. The
       lock itself was not off-centre.
     - ``make crossed`` with both edges at each crossing
       (doc/crossed_corners.md), and the row lock_range.
     - Met: both edges 1.59 to 2.65 MHz at every crossing on the
       extracted core (``make crossed`` benches on 4f4c556), and
       lock_range 1.88 MHz at ss (CI runs of d4e387c and 2fc623d)
   * - G3
     - The CPU record of 44ac8a2 was 26,557 s (7.38 CPU hours) against
       the ceiling of 21,600 s.
     - Moderate
     - Runs end where their last reading ends, and the free-running
       benches and the phase samples start the ring with its starved
       rails at their running level, so they read earlier. The
       whole-macro bench chooses its trims' drive by behavioural sources
       in place of 22 kit multiplexers, which took more device evaluation
       than the macro. Each cut was read at one corner or more before and
       after (doc/bench_changes.md).
     - CPU record of the CI run (doc/cpu_time.md).
     - Met: 12,303 CPU seconds for ilro8 and 237 s for the ring core,
       32 minutes, in the CI run of 2fc623d (22,771 s and 68 minutes in
       that of d4e387c)
   * - G4
     - A held code stays locked for only 5 to 16 mV of vdda and 2.6 to
       15 C, so a 20 mV step unlocks a plain wake at every corner, and
       each wake after such a change needs a tracking window of 320 us.
     - Serious for the product, not a row
     - None in this revision. A supply-compensated starve current or a
       regulated ring supply is the fix, after the specification is
       signed off.
     - The datasheet's drift table (section 9) and the model bench's
       drift wake, which shows the plain wake unlocked and the tracking
       wake locked after a 20 mV step.
     - Open, recorded as a finding for later design work
   * - G5
     - On a fresh clone ``make top`` ran for 73 minutes and printed
       nothing between its start and its verdict.
     - Moderate
     - ``make top`` follows the bench's log and prints each run of the
       bench as it is reached, with the minutes since the start. The
       README gives the time of each of its two commands.
     - ``make top`` on the bench at tt (whole-macro design notes,
       section 3).
     - Fixed: ``make top`` printed each run of the bench with its minute
       and ended after 16 minutes on a shared machine (tt, e86b05b)

6 Review of the revision B plan
===============================

The plan to meet the frequency sigma rows and the carry step by design and
to draw the rest of the macro was read at review against the specification,
the earlier findings, the tool notes and the project's netlists, notes and
records. No deck was run for the review itself. The first part of the plan
(ring core and bias path) is built, and the later parts carry their faults
as open.

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 26 18 16

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
     - State
   * - H1
     - Starve devices at L=3 put about four times the gate on vbn and vbp,
       which the DAC's 21 to 32 uA must recharge at every wake, while the
       DAC wake bench read the diode current alone on a load fixed at
       L=1.5.
     - Serious
     - The starve load include follows the cell, and the wake bench reads
       vbn and vbp. A bias held through sleep behind pass switches was
       drawn and set aside, because it shifted the locked ring and broke
       the wake from a cold line (starve_dac design notes, Held ring bias
       through sleep). The lines rest at their rails in sleep, and the
       DAC's overshoot at wake recharges them.
     - startup, lock and top at ss before the redraw, then every corner
       on the extraction.
     - Met in the CI run of 9fb0b02: startup 0.426 us (ss, power-up),
       lock_settle at most 0.357 us, function at most 0.74 ppm (ss) and
       phase_drift at most 0.235 deg (ff); at ss before the redraw startup
       0.475 us, lock 0.596 us, lock_err 0.93 ppm, phase_drift 1.06 deg
   * - H2
     - Drawing the front end before the core is final draws it twice, and
       a lighter buffer speeds every code.
     - Serious
     - The cell was changed, the buffer's first stage halved (3 um2) and
       the core redrawn first; the starve ratio was set on the extraction
       at every corner and crossing (4.45 times the diodes) and the pitch
       and pins frozen (Ring core layout, sections 1 and 7).
     - freerun at tt, ss, ff and the five crossings on the extraction
       (Ring core design notes, section 11).
     - Met: f(0) at most 385.5 MHz (ff_hot_low), f(1023) at least
       437.9 MHz (ss_cold_high)
   * - H3
     - A tracking window of 80 counts cannot prove lock, and a correction
       in proportion to the DAC current removes 69 % of an error at ss.
     - Serious
     - Tracking with the part's own slope from two SAR windows, an 80 us
       window and injection after one corrected window.
     - Tracking-wake row in the model bench at every corner.
     - Open: part of the DAC and tracking work that follows
   * - H4
     - The sigma rows rest on eight draws that a change of netlist order
       reshuffles.
     - Serious
     - Bias diodes, vbn-to-vbp mirror and starve devices at L=3 with four
       times the diodes' area, reference mirror at four times its area
       with its gate kept biased in sleep; sized on an operating-point
       estimate of 60 samples at 0.85 % (tt, code 0), and tried on two
       seed sets beside the sign-off seed.
     - The sigma rows, and the two further seed sets (Frequency sigma of
       revision B in the starve_dac design notes).
     - Met: 0.47 to 0.61 % on the sign-off seed (CI run of 9fb0b02),
       0.39 to 0.92 % on the two further seed sets
   * - H5
     - The wider code bus of 5+5 segmentation breaks the top bench's
       budget, and 6+4 would need W=1 units against the W=2 replica.
     - Serious
     - 5+5 only, the top bench run at ss with the 36-line bus before the
       DAC is drawn, time recovered inside the bench.
     - CPU record.
     - Open: part of the DAC work that follows
   * - H6
     - The buffer bank's row was to be driven by ideal phases.
     - Minor
     - Each input through the ring node's source impedance with its real
       slew, the outputs loaded by the PA slices.
     - The buffer bank's own row.
     - Open: part of the front-end drawing that follows
   * - H7
     - A capacitance-only extraction leaves the DAC's carry steps as they
       are, so a DC row cannot judge the drawn DAC.
     - Minor
     - The drawn DAC's row is one that the drawing can move, such as the
       loop margin or the wake.
     - The drawn DAC's own row.
     - Open: part of the DAC work that follows
   * - H8
     - Datasheet and README allowed iref rising with the supplies, and
       split supplies.
     - Moderate
     - Both require iref flowing first and one supply voltage.
     - Uncommitted start-up bench copies, power-up with iref ramped, ss
       and ff; no split-supply run.
     - Fixed
