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
     - Run, not met: one CI run on a clean clone (commit 1b18aa2,
       2026-12-20) took 2 h 13 min on 8 cores and 12 CPU hours for the
       finished runs; the 40 phase samples cost 59 %, the top bench 19 %
       and the lock bench 13 % (doc/cpu_time.md)
   * - R2
     - A fan-out-4 first buffer stage has a threshold sigma near 23 mV,
       about 8 deg2 per step at ss against 2.25 deg2.
     - Fatal
     - First stage sized for matching (6 um2 of gate at L=0.5), tap and
       dummy moved behind it.
     - phase bench prints the steps at ph and at lo.
     - Run, row phase_sigma met: mean 0.57 deg2 at 0 C and 0.51 deg2 at
       70 C (CI run of 1b18aa2)
   * - R3
     - With I0 at 2.3 times full scale and the target at code 512, an 18 %
       slow corner leaves f(1023) below 412 MHz.
     - Fatal
     - I0 twice full scale (2046 LSB), the ring's starve ratio set from the
       measured range at tt, ss and ff, and a DAC whose current no longer
       moves with the corner.
     - freerun rows at tt, ss and ff.
     - Run, rows met: f(0) at most 359.2 MHz, f(1023) at least 453.8 MHz
       (CI run of 1b18aa2)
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
     - Run, row lock_settle met: worst 0.52 us (CI run of 1b18aa2)
   * - R6
     - Clearing a bit at a count of 4035 gives errors to minus (LSB + 0.1
       MHz), and a 12-bit counter wraps above 4095.
     - Serious
     - Clear only above 4035, 13-bit counter, asynchronous reset in the div
       domain, time-out with cal_fail.
     - Logic bench with 4035 and 4036 both ways, a count above 4095 and a
       missing div, and the model's cal_error row.
     - Logic built, its bench not built yet (listed)
   * - R7
     - 0.2 MHz per mV of vdda moves a held code out of the lock range after
       a few mV of drift between calibration and wake.
     - Serious
     - Tracking window on wake in lo_ctrl (see C3 and C4).
     - freerun at two supplies and temperatures, and the model bench
       shifting vdda by 20 mV.
     - Logic built, runs not built yet (listed)
   * - R8
     - A 1/10 latch on the rails carries 1.5 to 3.5 times the starve current,
       so the cell stays latched or the latch sets the frequency.
     - Serious
     - Latch between the starved rails, sized by current.
     - startup bench from forced latched and all-equal states, power-up and
       wake at every corner.
     - Run, row startup met: worst 0.18 us at ss (CI run of 1b18aa2)
   * - R9
     - At 0.3 MHz off the phase drifts 8.6 deg between injections, so a
       per-cycle reading never settles, and a one-cycle phase reading adds
       about 2.9 deg2 at the injected step.
     - Serious
     - settle_us sampled once per reference period at the same ring cycle,
       phase steps and lock_err_ppm over whole reference periods.
     - lock, phase and top benches as defined.
     - Run, rows met; function worst 7.7 ppm at ss with the error read
       from 2.0 us after inj_en (CI run of 1b18aa2)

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
     - Fixed: both rows met and the planted fault caught (CI run of
       1b18aa2)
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
     - Fixed: worst steps 0.052 and 0.281 MHz over 60 samples (CI run
       of 1b18aa2)
   * - C3
     - A single proportional correction on wake can leave the ring 2.2 MHz
       off, outside the lock range, and inj_en then rises unlocked.
     - Serious
     - lo_ctrl repeats the count and correction until a count lands within
       2 of 4035, and falls back to the full SAR after four windows.
     - Logic bench (not built yet, listed).
     - Logic built, its bench not built yet
   * - C4
     - Nothing at the ports selects the tracking window or reports the end
       of wake, so a user cannot tell a locked LO from a free-running one.
     - Serious
     - Input track, sampled at wake, and output ready, raised 32 reference
       periods after inj_en.
     - Logic bench (not built yet, listed).
     - Logic built, bench not built yet
