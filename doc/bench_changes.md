## Bench changes, figures before and after

Each bench that was changed for speed was read at one corner before and
after the change. The runs are named in the table. "Hand-run copy" means
ngspice run on a copy of the deck that `signoff sim` wrote for that corner
and sample, with signoff's own start-up file, and with only the control
block replaced. Times on this page are ngspice's elapsed times on the
development machine with 6 to 10 other runs sharing its 8 cores, so they
compare within a row only.

The phase bench was changed in two steps, read at ss and 0 C on mismatch
samples 1 and 2 of the same netlist (lo_core with the stacked DAC and the
L=0.5 bias mirrors, commit 7c959e9).

| Bench version | Sample 1 (deg2) | Sample 2 (deg2) | Time a sample (s) | Run |
|---|---:|---:|---:|---|
| Before: one-point trim, injection from 1.5 reference periods, read in the 10th | 1.538 | 0.401 | 304, 307 | hand-run copy |
| Same trim, started at the lock point, read 8 periods after the first injection | 1.158 | 0.361 | 210, 214 | `signoff sim ... phase --corner ss --samples 2 --at temp=0` |
| Same trim, started at the lock point, read 3 periods after the first injection | 1.187 | 0.342 | 152, 158 | hand-run copy |

The lock-point start changes the figure by 0.03 deg2 at most, which is the
numerical scatter of the measure. The old bench's trim read code 512 from a
later window and chose code 372 for sample 1 where the new one chose 370.
Both lie about 0.8 MHz below 403.52 MHz for this sample, because the fixed
slope of 0.094 MHz per code is 5 % off its own slope, and near that edge of
the lock range the figure moves steeply with the code. The bench therefore
now trims each sample with two free-running runs, as the SAR trims a part
to within 0.2 MHz.

| Bench version (two-point trim) | ss 0 C, s1 | ss 0 C, s2 | ss 70 C, s1 | ss 70 C, s2 | Run |
|---|---:|---:|---:|---:|---|
| Read 3 periods after the first injection, start at 205 deg | 0.804 | 0.374 | 0.661 | 0.307 | `signoff sim ... phase --corner ss --samples 2` |
| Read 8 periods after the first injection, start at 195 deg | 0.804 | 0.389 | 0.613 | 0.302 | hand-run copies |

The committed bench starts at 192 deg and reads 3 periods after the first
injection. Its mean over these four samples is 0.536 deg2 against 0.527
deg2 after 8 periods.

The other changed benches are listed below.

| Bench | Corner | Before | After | Runs |
|---|---|---|---|---|
| power | tt | 1.7736 mW, 361 s (old control on lo_core) | 1.7735 mW, 262 s | `signoff sim ... power --corner tt` on 7c959e9 and on db23b84 |
| startup | ss | 0.183 us (CI run of 1b18aa2, 654 s with the prescaler) | 0.1835 us, 81 s | `signoff sim ... startup --corner ss` on db23b84 |
| dac | ss | 0.073 MHz smallest step (transient bench, `signoff sim` on 79a700f) | 0.168 and 0.169 MHz smallest and largest, 86 s | `signoff sim ... dac --corner ss` on db23b84 |
| dac | ff | 0.189 MHz largest step (same run) | not run before the DAC changed | |
| lock | tt | 0.518 us worst (CI run of 1b18aa2) | 0.516 us worst, 955 s | CI run of fa23588 (circuit changed too, see below) |
| top | tt | 1.78 ppm, 2,761 s (CI run of 1b18aa2) | 1.49 ppm, 1,676 s | CI run of fa23588 (circuit changed too, see below) |

The dac bench now takes each carry step as the DAC's operating-point
current change times the largest ring gain of three code spans, where the
old bench read the step from two 16 to 20 cycle frequency readings in one
transient. The old reading carried the tail of each 63 LSB jump and about
0.05 MHz of numerical scatter, so the two figures are not expected to agree
within scatter. The new one is the static step, conservative in the ring
gain, and agrees with the DAC alone (1.4 LSB at about 0.12 MHz per LSB).

The lock bench first ran its four runs 0.65 us after inj_en on the circuit
of db23b84 (`signoff sim ... lock --corner tt`). The runs at the lower code
had not settled by their end (last four samples spread over 3.6 and 3.8
deg), so the bench reported 99 for one of them. The phase closes on its
final value by a factor of about 0.6 a reference period, so the runs now end 0.9 us
after inj_en. That version was not run on the circuit of db23b84.

The lock and top benches were not read before and after on one circuit.
Their after figures come from the CI run of fa23588, whose circuit also has
the L=1.5 bias mirrors, the split DAC and phase_net at w=1.41, so they show
that the rows still hold, not that the bench change alone moved nothing. The
top bench's lock error was read over the same four whole reference periods
before and after, from 2.0 us after inj_en before and from 1.0 us after, and
its fit now uses every rise with one intercept per ring cycle (bench notes,
section 7).

## Bench changes for the drawn core

These changes follow the extracted core and were made for accuracy, not
for speed, so each costs CPU time. The figures were read with `signoff sim`
on the extracted core, 2026-12-21.

| Bench | Change | Figure before | Figure after |
|---|---|---|---|
| freerun | 30 cycles read from 200 ns, not 100 ns; run 0.43 us, not 0.33 us | f(0) 301.7 MHz, f(1023) 440.3 MHz at ff | 306.4 and 441.0 MHz at ff |
| lock_range, lock, power, top | trims read from 200 ns (trim_stop 262 ns) | lock_range at ff: upper edge held 4.54 MHz off, lower edge lost (-0.42 MHz) | 2.90 and 1.46 MHz at ff |
| range_high, range_low, dac, ring | 20 or 10 cycles read from 200 ns, runs lengthened to hold them | dac at ff: 20 cycles of code 0 did not fit a 262 ns run, no figure | step 0.178 to 0.180 MHz at ff |
| phase | start at 215 deg, not 192 deg, of the ring period after the pulse centre | dev_ms_deg2 0.269, 0.836, 0.237, 0.687 (ss, samples 1 and 2 at 0 and 70 C) | 0.243, 0.888, 0.214, 0.689, read with a start at 216 deg |
| dac_unit | carry steps scaled by 15.0 MHz per uA, above the extracted ring's 14.8 at tt, not 12.5 | carry_mismatch_step 0.297 MHz | 0.356 MHz (ss, sample 15) |

The phase samples still read their trims from 100 ns. At ss the error there
is at most 0.3 % (70 C), which leaves a sample off the centre of its lock
range and so makes the figure pessimistic.

## Bench changes for the CPU ceiling

The CI run of 44ac8a2 took 26,557 CPU seconds against the project's
ceiling of 21,600. The changes below cut simulated time that no figure
reads. Each was read at one corner before (`signoff sim` on c0b0dbb) and
after (`signoff sim` on the commit named), 2026-12-21. The machine carried
4 to 8 other ngspice runs throughout, so its 8 cores were mostly full, and CPU
times swing by about 20 % with that load. Where a bench ran twice at once
(before and after together, or hand-run copies of the deck of one sample),
the two times compare directly; the others compare within that swing.
ngspice's iteration count, which does not depend on load, fell from
42,745 to 29,538 for range_high's sample 1 and from 49,336 to 40,713 for
range_low's.

| Bench | Corner | Change | Figure before | Figure after | CPU before (s) | CPU after (s) | Runs |
|---|---|---|---|---|---:|---:|---|
| lock | ss | each run stops three ring periods after its last phase sample, not 0.9 us after inj_en | settle_us 0.198255, 0.198819, 0.198255, 0.119676 | identical | 1,188 | 977 | `lock --corner ss`, eda0c60 |
| range_high | ss | rails started at their running level, 20 cycles from 120 ns, run 180 ns (was 260 ns) | f(1023) 433.036, 435.208 MHz (samples 1, 2) | 433.031, 435.204 MHz | 47.7, 54.8 (54.3 together) | 56.1, 62.9 (36.4 together) | `range_high --corner ss --samples 2`, 02a3404 |
| range_high | ff | the same, read at its other corner | f(1023) 442.177, 444.602 MHz | 442.239, 444.632 MHz | 68.1, 56.6 | 61.8, 65.0 | `range_high --corner ff --samples 2`, 02a3404 |
| range_low | tt | rails started at their running level, 20 cycles from 140 ns, run 230 ns (was 290 ns) | f(0) 336.180, 341.085 MHz | 336.245, 341.186 MHz | 68.7, 84.1 (57.5 together) | 72.2, 74.5 (48.5 together) | `range_low --corner tt --samples 2`, d0c585d |
| freerun | ff | rails started at their running level, 30 cycles from 140 ns, one div period between the first and third crossings after 130 ns, run 300 ns (was 430 ns) | f(0) 306.389, f(1023) 441.027 MHz, div_cycles 31.9987, 31.9954 | 306.251, 441.036 MHz, 32.0071, 32.0000 | 480 | 226 | `freerun --corner ff`, e0ae6c4 |
| dac | ff | gain runs as range_low, run 230 ns (was 290 ns) | step 0.178362 to 0.179745 MHz, 13.8265 MHz per uA | 0.178386 to 0.179769 MHz, 13.8284 MHz per uA | 384 | 348 | `dac --corner ff`, 5f043fc, both at once |
| model | ff | model_ring as range_low, run 215 ns (was 275 ns) | f_err_pct 0.0052, cal_err_mhz 0.082062, cal_ms 3.21855 | 0.0130, 0.038974, 3.21855 | 734 | 585 | `model --corner ff`, b0e3d59, both at once (model_ring's time) |
| power | tt | rails started at their running level, trims from 140 ns to 202 ns (were 200 and 262 ns) | core_mw 2.10498, f_locked_mhz 403.528, trim code 460 | 2.10499, 403.509, 460 | 280 | 258 | `power --corner tt`, 7c50f66, both at once |
| phase | ss, 0 C | the locked run stops 1.05 reference periods after the window start (was 1.1) | dev_ms_deg2 0.266846, code 693 (sample 1) | identical | 199.0 | 200.7 | withdrawn, see below; hand-run copies of sample 1's deck of `phase --corner ss --samples 2 --at temp=0`, together; 9868a4d |

The phase cut was withdrawn after the CI run of c3ca739. There 6 of the 40
samples (the first at ss, 0 C, sample 5) ended before their last phase's
32nd crossing, whose meas then failed, so phase_sigma had no value and the
run failed. Sample 1, on which the cut was read, has its last crossing 0.03
reference periods before the new end, and the others lie later. The
phase bench stops 1.1 reference periods after the window start again.

The lock runs read the same samples from the same time points, so their
figures are identical. The time saved is 5 % of the simulated time a
corner (4.17 us against 4.40 us), and the larger drop measured here is
load. The phase bench's last window ends 0.03 reference periods after the
last of its crossings, and its figures are identical too. That cut saves
0.6 % of a sample's simulated time, which the two times above do not
resolve. The range_high figures moved by 0.005 MHz at ss, within the
reading's scatter of about 0.01 MHz from window to window, and by 0.03 and
0.06 MHz (0.014 % at most) at ff, where the iteration count fell from
55,404 to 40,603 for sample 1.

The code 0 figures moved by more than that scatter because the old reading
was not settled either. Read from 200 ns after the old start, f(0) at ff
lay 0.07 % above its value read from 300 ns (306.21 MHz in a hand-run copy
of lo_core); the new reading lies 0.015 % above it, so freerun's f(0) at ff
fell by 0.14 MHz (0.045 %). At tt the settled f(0) of sample 1 is 336.21
MHz, and the old and new readings lie 0.03 MHz below and above it. Every
figure moved by less than 0.05 %, which is far inside its row's margin
(f(0) at most 395 MHz, f(1023) at least 412 MHz, 31.75 to 32.25 cycles).
The power bench's trim chose the same code, and core_mw moved by 0.00001
mW. f_locked_mhz over three reference periods moved by 47 ppm, inside the
floor of a reading over so few periods (Tool notes, section 4). The dac
bench's ring gain comes from the span from code 512 to 1023, whose
readings moved by 0.003 and 0.005 %. Its 34 operating points, which the
change leaves alone, take about half of its time. The model's ring readings
moved by 0.002 to 0.05 %, the most at codes 0 and 16, and its supply and
temperature slopes by less than 0.2 %. Its figures moved accordingly:
f_err_pct stays about 75 times inside its limit, and cal_err_mhz, which is
read on the fitted model after its search, moved by 0.043 MHz as the
model's curve moved by 0.02 to 0.15 MHz across the codes.

Two cuts were tried and not kept. The phase bench read 2 reference periods
after the first injection in place of 3: samples 1 and 2 at ss and 0 C read
dev_ms_deg2 0.2404 and 0.8192 against 0.2668 and 0.8959, and the second
moves by more than the scatter of about 0.05 found between reads after 3
and 8 periods (`phase --corner ss --samples 2 --at temp=0`, before and
with the change, uncommitted). Stepping the code inside one free-running
run, in place of a run a code, excites the DAC's loop more than a start
does (bench notes, section 15).

The per-bench totals of the CI run of 44ac8a2, scaled by the ratios above,
are listed below. The lock bench is scaled by its ratio of simulated time
(0.947) rather than by the measured 0.823, range_high, range_low and the
phase bench by their runs made together, and model by model_ring's time.
Benches left unchanged keep their totals.

| Bench | 44ac8a2 (s) | Ratio | Estimate (s) |
|---|---:|---:|---:|
| phase | 6,955 | 1.00 | 6,955 |
| top | 6,553 | 1.00 | 6,553 |
| lock | 3,991 | 0.947 | 3,779 |
| model | 2,101 | 0.797 | 1,675 |
| range_high | 1,147 | 0.671 | 770 |
| freerun | 1,123 | 0.472 | 530 |
| dac | 1,118 | 0.907 | 1,014 |
| range_low | 850 | 0.844 | 717 |
| lock_range | 773 | 1.00 | 773 |
| startup | 575 | 1.00 | 575 |
| prescaler, with its planted fault | 772 | 1.00 | 772 |
| power | 333 | 0.923 | 307 |
| dac_unit, dac_loop, model_dac | 266 | 1.00 | 266 |
| Total | 26,557 | | 24,686 |

The estimate is 24,686 CPU seconds (6.86 CPU hours), 1,871 s below the CI
run of 44ac8a2 and still 3,086 s above the ceiling of 21,600 s, before the
top and lock range benches grow. The cuts found here are not enough on
their own. The largest remaining share that no figure reads is the
settling before each free-running trim: the phase samples spend 2 x 162 ns
of about 690 ns in their trims, and the trims of lock, lock_range, power
and top read from 200 ns. The power bench's trims read from 140 ns kept
their code, but a trim that moves by one code moves the lock figures, so
the lock, lock_range, top and phase benches need their own readings before
their trims follow.


## Whole-macro bench without kit multiplexers

The trims of the whole-macro bench drive en and the DAC code from the bench
in place of lo_ctrl. That choice was made by 22 kit multiplexers
(sky130_fd_sc_hd__mux2_2), which sat in every run, the main run included.
They are now behavioural sources ahead of the same kit buffers, fixed for
a whole run. The multiplexers added 990 of the bench's 4,749 equations, and
the matrix load time that ngspice prints at the end of a run fell by 61 to
65 % without them at the same iteration count, so they cost more device
evaluation than the macro itself.

The bench was read at all three corners after the change, with
`signoff sim signoff/ilro8.toml top --corner ss,ff` and `make top` (tt) on
the deck of e86b05b, beside up to five other ngspice runs, 2026-12-21.
The figures before are those of the CI run of d4e387c.

| Corner | Trim code before and after | lock_err_ppm before | lock_err_ppm after | phase_drift_deg before | phase_drift_deg after | Load time before and after (s) | CPU before (s) | CPU after (s) |
|---|---:|---:|---:|---:|---:|---:|---:|---:|
| tt | 460, 460 | 0.71 | 1.21 | 0.97 | 0.79 | 1,428, 558 | 2,299 | 942 |
| ss | 694, 694 | 2.58 | 0.67 | 1.06 | 0.63 | 1,211, 425 | 1,937 | 727 |
| ff | 757, 757 | 2.81 | 0.35 | 0.48 | 0.54 | 1,621, 594 | 2,621 | 1,010 |

The trims chose the same codes, en rose at the same time (0.3376 us at tt)
and the iteration counts agree within 0.3 %. The lock error moved within
the numerical floor of the 16-period read, 0.39 to 3.76 ppm over windows
shifted across one run at ss before the change and 0.10 to 3.21 ppm after
it (whole-macro design notes, section 3). The
bench now takes 2,679 s over the three corners against 6,857 s in the CI
run of d4e387c, inside its budget of 3,000 s.

## Phase trims from the running rails

The phase samples now start the ring with its starved rails at their
running level (bench/rail_start.inc) and read their trims from 80 ns to
142 ns, against 100 ns to 162 ns from a cold start. Hand-run copies of the
decks of samples 1 to 4 at ss and 0 C, free-running at code 512, show the
old reading 0.19 to 0.22 MHz above the settled frequency and the new one
0.06 to 0.10 MHz below it. The trims therefore choose codes 1 to 5 higher,
closer to 403.52 MHz, and each sample locks at its new code. The earliest
window was taken as the one whose trimmed code lay within one code of a
reading from 100 ns with the same start, on samples 1 to 4 at 0 C and 1
and 2 at 70 C. From 70 ns one sample moved by two codes, and from 60 ns all
four did.

All 40 samples were read after the change with `signoff sim
signoff/ilro8.toml phase --corner ss --at temp=0 --samples 20 -j 4` and
the same at temp=70 on 7b90994, 2026-12-21. The figures before are those of
the CI run of d4e387c.

| Temperature | dev_ms_deg2 mean before | dev_ms_deg2 mean after | Trimmed codes | Samples with a value | User CPU of samples 1 and 2 before and after, run together (s) |
|---|---:|---:|---|---:|---|
| 0 C | 0.4706 | 0.4611 | 1 to 4 higher | 20 of 20 | 88.5, 87.9 and 81.4, 82.5 |
| 70 C | 0.4317 | 0.4218 | 3 to 5 higher | 20 of 20 | not run |

Single samples moved by up to 0.20 deg2 (70 C, sample 20, 0.441 to 0.640),
all by their new code. Run at their old codes, the new deck read that
sample and three others within 0.05 deg2 of the CI run (0.489 against
0.441 for sample 20). The cut itself saves 40 ns of about 730 ns of
simulated time a sample, about 7 % of its CPU time measured on the pair
above, or about 420 s of the CI run's 6,018 s.

## Starved rails of revision B

The starved-rail start levels were refitted twice for the revision B cell.
A first fit from a pre-layout configuration left the extracted core's vbot
up to 167 mV from its running level (ff), and at ss and 70 C 100 mV. In the
first CI run of the revision B core, on d2a3705, every phase sample at
70 C read a dev_ms_deg2 near 33,400 deg2: its trims read a ring that had
not settled, chose codes about 20 below the settled ones (511 and 514
against 531 and 532), and the lo outputs carried a spurious rise in the
read window. The levels now come from the extracted core at tt, ss (0 and
70 C) and ff, codes 0 and 1023, within 30 mV, in bench/rail_levels.inc.

The same run failed the lock bench and the whole-macro bench at ff, which
started their trims from the operating point. The first trim at code 512
chose code 133 for its second run, and there lo0 had no rise from 10 to
250 ns while the ring ran and vbot sat 0.1 to 0.2 V above its running
level. The lock bench, the lock range bench and the whole-macro bench now
start their rails at the fitted levels as well. The whole-macro bench then
wakes the macro from rails at that level, where a part after a long sleep
would start from wherever the rails have leaked to. The wake case of the
start-up bench still starts from its sleep operating point.

The figures before and after are listed below (the CI run of d2a3705
before, `signoff sim signoff/ilro8.toml BENCH --corner C` on the levels of
079b3cc after, 2026-12-22).

| Bench and corner | Before | After |
|---|---|---|
| freerun, tt, f(0) and f(1023) (MHz) | 330.19, 477.95 | 330.03, 477.64 |
| freerun, ss (MHz) | 309.79, 439.74 | 309.13, 439.69 |
| freerun, ff (MHz) | 368.24, 521.40 | 368.74, 521.37 |
| phase, ss, 70 C, samples 1 and 2 (deg2) | 33,429 and 33,293 | 1.38 and 1.71 |
| lock, ff, slowest of four runs (us) | no value, trim at code 133 had no 21 lo0 rises | 0.278 |
| top, ff, lock_err_ppm and phase_drift_deg | no value, as lock | 0.15, 0.37 |
| lock_range, ss (MHz) | 0, upper probe 2.06 deg from its mean, past the 2 deg of a hold | 1.88 |

## Lock reads of revision B at a 20 ps step limit

In the CI run of 8f69bf3 the lock bench read 99 us at ss, because one of
its runs never came within 2 deg of the final phase, and phase_drift read
3.36 deg at tt and 2.10 deg at ss. The locked phase of the L=3 core at ss,
read once a reference period, scattered by about 2 deg from one period to
the next. A copy of the lock bench at ss and code 714 read its last eight
samples within 0.007 deg at a 10 ps step limit and within 2.1 deg at
50 ps, so the scatter is numerical. The mean of the 32 rises of each
period scattered as much as one rise (2.2 and 2.8 deg at ss), so it moves
whole periods. At 10 ps the start placed 180 deg from the final phase, the
unstable point, stayed there for all twelve samples, since the cleaner run
has too little numerical noise to leave it in that time.

The lock transients of the lock bench and the main run of the whole-macro
bench now run at a 20 ps step limit, the trims stay at 50 ps, and each
period's phase is read as the mean of its 32 rises, which needs one more
reference period a run (the main run ends at 3.04 us). In the CI run of
9fb0b02 the lock bench read at most 0.357 us and phase_drift at most
0.235 deg.

## Record against the ceiling

The CI run of 9fb0b02 used 15,373 CPU seconds (4.27 CPU hours) for
ilro8 and took 39 minutes, inside the project's ceiling of 21,600 s and
60 minutes. The CI run of 2fc623d, on the former core, had used 12,303 s in
32 minutes. The four largest benches are listed below with their share of
both runs.

| Bench | 2fc623d (s) | 9fb0b02 (s) | Budget (s) | What it runs |
|---|---:|---:|---:|---|
| top | 2,768 | 3,823 | 3,000 | three runs of 3.56 us of the whole macro with its prescaler and lo_ctrl |
| phase | 3,355 | 4,058 | 8,000 | 40 mismatch samples by the row, each two trims and a locked run |
| lock | 1,935 | 2,920 | 2,700 | four lock transients a corner, each from its worst start to its final phase |
| model | 903 | 969 | 1,500 | ring runs at four codes and two supply and temperature runs a corner |

The L=3 core costs more a run, because its starve devices, switches and
their nodes add to every step, and the lock transients now run at 20 ps.
The longest whole-macro run took 1,314 s (tt). The record counts the
elapsed time that ngspice reports for each run, which includes the
machine's contention.
