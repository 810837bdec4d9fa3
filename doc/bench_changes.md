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
final value by about 0.6 a reference period, so the runs now end 0.9 us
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
