# Whole-macro design notes

The whole-macro bench (bench/top.sp) wakes ilro8 with lo_ctrl at a trimmed
code and reads the lock error over 16 reference periods from the first
reference edge 0.65 us after inj_en (section 3). The failure in section 1
was met on the extracted core, when the bench still read four periods from
1.0 us after inj_en, and is recorded with its cause, the attempts made on
it and their figures.

## 1 Slow pull-in from the late side

### Failure

On the extracted core the CI run of a8a6801 read lock_err_ppm = 44.7 at tt,
14.8 at ss and 0.66 at ff, against 20 ppm, with phase_drift_deg = 1.53 at
tt. The schematic core had read 1.49 ppm at tt. Read from 1.5 us after
inj_en in a copy of the bench, tt gave 5.7 ppm, so the lock was still
settling at 1.0 us.

### Cause

The bias was the first suspect, because the drawn core's starve gates load
vbp and vbn about four times as much as the schematic's. It is not the
cause. A copy of the top bench at tt with the code fixed at 460 (the trim of
the CI run) and the bias nodes saved read vbp, vbn and vpb within 0.1 mV of
their final values from 0.8 us, 0.46 us after en, and within 10 uV from 1.2
us, while the lo0 phase was still moving by several degrees a period after
1.5 us. Woken from sleep with injection off, lo_core at the same code ran at
403.54 to 403.57 MHz in every reference period from 0.9 us to 1.9 us, so
neither the DAC's wake nor the start of the ring leaves a tail in the
free-running frequency.

The lo0 phase in the copy of the top bench, read once a reference period,
shows the cause. The first injection left it at 260 deg, about 60 deg late
of its final value of 201 deg, and it then closed on that value by a factor
of 0.84 a period (250, 242, 235, 229, 224 deg and so on). After 13 periods,
when the bench starts to read, it was still about 3 deg out and moving about
1 deg a period. A copy of lo_core woken at another time, whose first
injection landed 5 deg early, read 3.8 ppm with the same circuit, so the
figure depends on where the first injection lands and is worst from the late
side.

Read from the timing of the lo0 rises, the injection pulse at lock starts
just after ph0 has fallen. When the ring is late, ph0 would fall near the
end of the pulse (0.39 ns, 56 deg of the ring period at tt), so the node is
pulled down early but released before its own edge, and the ring keeps only
about a sixth of the correction. The ring's own edges then set the phase,
and the pull-in is slow.

The diagnostic runs are listed below. Each is a hand-made copy of a bench
run through `signoff sim` on a throwaway configuration at tt, 2026-12-21.

| Run | Circuit | lock_err_ppm | phase_drift_deg | CPU time (s) |
|---|---|---:|---:|---:|
| Top bench, code 460, bias nodes saved | as CI | 53.0 | 2.41 | 1,716 |
| lo_core woken at 50 ns, code 460 | as CI | 3.8 | 0.52 | 514 |
| lo_core woken at 50 ns, code 460, injection off | as CI | | | 505 |
| lo_core woken at 50 ns, prescaler on tap0 | as CI | 6.6 | 0.21 | 743 |
| lo_core with en and inj_en at the top bench's times | as CI | 61.7 | 2.84 | 599 |
| Same | pulse 0.55 ns | 27.1 | 0.66 | 636 |

The fifth run reproduces the landing of the top bench (264 deg after the
first injection) without lo_ctrl and the prescaler, and was used to screen
the fix. With the wider pulse its phase closed by a factor of about 0.65 a
period and was within 0.5 deg of its final value 0.65 us after inj_en. Its
phase read once a period stayed within 0.6 deg over the bench's window, and
its 27.1 ppm comes from the numerical scatter described in section 2, not
from a tail.

### Attempt 1

The slimmer's delay line is two kit delay buffers (clkdlybuf4s50_1 and
clkdlybuf4s25_1) and the inverter, which widens the pulse as below (the
slimmer alone with the injection pair as its load, ngspice by hand at each
corner).

| Corner | Pulse before (ns) | Pulse now (ns) | Half ring period (ns) |
|---|---:|---:|---:|
| tt | 0.39 | 0.55 | 1.24 |
| ss | 0.63 | 0.89 | 1.24 |
| ff | 0.29 | 0.42 | 1.24 |

The pulse then covers the late ph0 edge, so the node stays down once it has
been pulled down. It stays under three quarters of a half ring period at ss,
so it cannot reach the next rising edge of ph0. The injection devices
themselves are in the drawn core and were not changed. The wider pulse moves
the locked lo0 phase by about 23 deg, which no row constrains.

The figures come from `signoff sim signoff/ilro8.toml BENCH --corner C`,
2026-12-21, against the CI run of a8a6801.

| Row | Bench, corner | Before | After | CPU time (s) |
|---|---|---:|---:|---:|
| function_tt, function | top, tt | 44.7 ppm | 9.19 ppm | 2,300 |
| function | top, ss | 14.8 ppm | 34.6 ppm | 1,854 |
| function | top, ff | 0.66 ppm | not run | |
| phase_drift | top, tt | 1.53 deg | 0.37 deg | same run |
| phase_drift | top, ss | 0.69 deg | 0.35 deg | same run |
| phase_sigma, samples 1 and 2 | phase, ss, 0 C (`--samples 2 --at temp=0`) | 0.265, 0.801 deg2 | 0.267, 0.896 deg2 | 167, 142 |
| startup | startup, ss | 0.2917 us | 0.2917 us | 48 |
| startup_mismatch | startup, ss, 5 samples | 0.2950 us | 0.2955 us | 281 |
| power | power, tt | 2.104 mW | 2.105 mW | 353 |

The row function_tt is met. The row function is still missed, now at ss,
where the figure rose from 14.8 to 34.6 ppm although the lo0 phase read once
a period moved by only 0.35 deg over the window. The rises after the first
of each period moved earlier by 0.6 to 2.1 deg over the four periods without
a regular ramp across the period, which looks like the scatter of section 2
rather than a tail, but no run was made to show it. Sample 2 of the phase
row (dev_ms_deg2) rose by 0.09 deg2, whose cause was not examined. The row's
mean over 20 samples was 0.436 deg2 against 2.25 in the CI run.

The top bench at ff and the lock and lock_range benches were not run on the
change. A wider pulse raises the correction per injection, which widens the
lock range but can also bring the slow-side overshoot of the ring core
design notes, section 7, closer, and neither lock_settle nor lock_range was
read. The top run at tt
took longer than the CI run (1,462 s) because the machine was shared.
Attempts 2 and 3 and the run that shows the ss figure to be scatter follow
below.

### Lock error at ss from shifted windows

A copy of the top bench at ss on the circuit of attempt 1, with the main
run lengthened to 2.60 us and the fit of measure_lock_error.inc repeated
from the bench's own reference edge and from the edges one and two periods
earlier and later, read the figures below. The bench itself keeps its
window. The copy's window 0 reproduces the 34.6 ppm of the signoff run to
the last digit, so the longer run did not move the time points.

| Window (periods from the bench's edge) | lock_err_ppm | phase_drift_deg |
|---:|---:|---:|
| -2 | 3.15 | 0.37 |
| -1 | 8.72 | 0.23 |
| 0 (the bench) | 34.65 | 0.35 |
| +1 | 5.29 | 0.52 |
| +2 | 4.41 | 0.50 |

The same locked circuit thus reads 3.1 to 34.6 ppm depending only on which
reference edge the fit starts from, a spread larger than the 20 ppm limit.
Read over the eight periods that the five windows span, the mean phase of
rises 2 to 32 of each period, taken from the first period, was 0, -0.04,
+0.59, -0.08, -0.15, -0.74, -0.09 and -0.19 deg, and the first rise of each
period stayed within 0.6 deg of its first value. The bench's window covers
the third to sixth of these periods, where the scatter happens to fall by
1.3 deg in three periods, and no window shows a trend. The 34.6 ppm at ss is
therefore the measure and not a tail of the lock. The run took 1,948 s
(`signoff sim` on a throwaway configuration, bench copy at ss, 2026-12-21).

### Attempt 2

The slimmer's output cells were raised to the four-strength kit cells so
the injection pair's gates switch faster, and the cells ahead of them were
doubled to drive the larger inputs. The delay line was kept as in attempt 1.

| Instance | Attempt 1 | Attempt 2 |
|---|---|---|
| xedge | nand3_1 | nand3_2 |
| xinjp | nand2_2 | nand2_4 |
| xbufn | inv_1 | inv_2 |
| xinjn | inv_2 | inv_4 |

The slimmer alone with the injection pair as its load (ngspice by hand)
gave the edges and widths below. The pulse width and the injected charge
hardly change, and injn now trails injp by 71 ps at ss against 53 ps.

| Corner | injp rise, 20 to 80 % (ps) | injp fall (ps) | Width (ns) |
|---|---:|---:|---:|
| tt | 77 to 51 | 54 to 36 | 0.55 to 0.57 |
| ss | 115 to 75 | 71 to 48 | 0.89 to 0.91 |
| ff | 68 to 45 | 47 to 33 | 0.42 to 0.43 |

`signoff sim signoff/ilro8.toml top --corner ss`, 2026-12-21, read
lock_err_ppm = 63.5 and phase_drift_deg = 0.81 in 1,819 s. The mean phase
of rises 2 to 32 moved by -0.38, +2.17 and +1.63 deg from the first period
over the window, a larger scatter than with attempt 1, so the sharper edges
did not steady the lock. The change was not kept and the slimmer was
restored to attempt 1. It was not run at tt or on the power bench.

### Attempt 3

The second delay buffer was changed from clkdlybuf4s25_1 to
clkdlybuf4s15_1, which places the pulse between the original and attempt 1
(slimmer alone, ngspice by hand). At tt it still runs 0.11 ns past the
point where a late ph0 edge fell with the original pulse, and at ss it ends
at two thirds of a half ring period instead of three quarters.

| Corner | Original (ns) | Attempt 1 (ns) | Attempt 3 (ns) |
|---|---:|---:|---:|
| tt | 0.39 | 0.55 | 0.50 |
| ss | 0.63 | 0.89 | 0.80 |
| ff | 0.29 | 0.42 | 0.38 |

CPU time left no room for a whole top run, so attempt 3 was screened on the
lo_core copy at the top bench's ss timing (en at 0.338 us, inj_en at 0.972
us, code 694), with the same five windows, next to the same copy on the
circuit of attempt 1. The lo_core copy is not the bench, and at tt it had
read 27.1 ppm where the top bench read 9.19, so only the spread of the five
windows is compared.

The five windows of each run read as below (`signoff sim` on a throwaway
configuration, lo_core copy at ss, 2026-12-21).

| Window | Attempt 1 (ppm) | Attempt 3 (ppm) |
|---:|---:|---:|
| -2 | 29.7 | 6.5 |
| -1 | 26.7 | 0.4 |
| 0 | 18.8 | 14.0 |
| +1 | 4.1 | 23.6 |
| +2 | 6.0 | 16.8 |
| Largest phase_drift_deg | 0.79 | 0.93 |
| CPU time (s) | 489 | 481 |

Both circuits scatter over about 25 ppm from one window to the next, and
the largest figure falls from 29.7 to 23.6 ppm, which is within that
scatter. The screen cannot show that attempt 3 meets the row at ss, and it
was not run on the top bench at ss or tt, so the change was not kept and
the slimmer stays as in attempt 1.

## 2 Numerical scatter of the lock error

Once locked, the 32 rises of a reference period move together by up to 0.5
deg from one period to the next without a trend, in a run with no noise
source. In the screening copy with the wider pulse the four-period fit read
-3, -12 and -27 ppm from three successive reference edges, all after the
phase had settled. A scatter of 0.5 deg over the three periods that the fit
spans is about 15 ppm, so the row's 20 ppm lies close to the numerical floor
of the bench at its 50 ps step. The edges that the bench prints carry 1 ps,
0.15 deg, of rounding, which is small against this. A figure near the limit
should therefore be read with this scatter in mind rather than taken as a
tail.

At ss the scatter alone exceeds the limit. On the circuit of attempt 1 the
top bench's fit read 3.1 to 34.6 ppm from five successive reference edges
of one run (section 1, Lock error at ss from shifted windows), with the
mean phase of a period moving by up to 0.74 deg from one period to the
next. The row reads one fixed window, so its figure at ss is set by where
that window falls in the scatter more than by the circuit.

## 3 Lock error read over sixteen periods

### Read

The bench reads lo0 over 16 whole reference periods from the first
reference edge at least 0.65 us after inj_en. inj_en rises 0.972 us into
the main run at every corner, so the window starts at 1.685 us, 0.713 us
after inj_en, and the main run ends at 2.96 us, one ring cycle after the
window's last rise. The fit itself is unchanged (bench design notes,
section 7). A rise more than one and a half ring periods after the one
before it now fails the read, because it would shift every later rise into
the wrong ring cycle of the fit.

The two reads compare as below.

| Item | Four-period read | 16-period read |
|---|---|---|
| Window start | first reference edge 1.0 us after inj_en (2.003 us) | first reference edge 0.65 us after inj_en (1.685 us) |
| lo0 rises in the fit | 128 | 512 |
| phase_drift_deg samples | 5 | 17 |
| Main run | 2.42 us | 2.96 us |
| Simulated time a corner, with the two trims | 2.94 us | 3.48 us |

The start follows the settling of attempt 1 (section 1), where the phase
was within 0.5 deg of its final value 0.65 us after inj_en at tt. The length
follows the lo_core run at ss behind section 2, whose worst fit at the 50 ps
step fell from 22.7 ppm over four periods to 4.0 ppm over sixteen.

### Numerical floor at ss

A copy of the bench at ss, with the main run lengthened to 3.20 us, printed
the mean phase of the 32 lo0 rises of each reference period against the
reference grid and repeated the read from seven reference edges, from three
periods before the bench's own edge to three after. The earliest window
starts 0.475 us after inj_en. The copy was run with `signoff sim` on a
throwaway configuration whose top bench is that copy of bench/top.sp at
3bb719b, 2026-12-21, and took 2,824 s. It trimmed to code 694, the code
of the earlier runs at ss.

The seven windows read as below.

| Window (periods from the bench's edge) | Start after inj_en (us) | lock_err_ppm | phase_drift_deg |
|---:|---:|---:|---:|
| -3 | 0.475 | 3.17 | 0.97 |
| -2 | 0.554 | 1.59 | 1.24 |
| -1 | 0.634 | 0.39 | 1.51 |
| 0 (the bench) | 0.713 | 2.58 | 1.06 |
| +1 | 0.793 | 3.76 | 0.67 |
| +2 | 0.872 | 2.91 | 0.69 |
| +3 | 0.951 | 2.58 | 0.85 |

The numerical floor of lock_err_ppm at ss is therefore 3.76 ppm, under a
third of the 20 ppm limit (6.67 ppm). Over the 22 periods of the copy the
mean phase of a period had 0.54 deg rms about its mean and moved by 0.45
deg rms from one period to the next, with no trend from 0.475 us after
inj_en on. Four-period fits of those same mean phases read 3.2 to 43.0 ppm
over the 19 windows that fit in the run, which is the scatter the old read
sat on.

phase_drift_deg takes one rise a period against the first, so over 17
samples it picks up the full swing of that scatter. Its floor at ss is 1.51
deg of the 2 deg limit, against 0.23 to 0.52 deg for the five four-period
windows of section 1. A bias still settling by more than about half a
degree over the window would now push it over the limit.

### Failure of the first selector

The first selector was a weighted sum in each behavioural source,
`{direct*...} + {1-direct}*v(t0_a)`. After `alterparam direct = 1` and
`reset`, an operating point read the direct code plus 1 V on every line
(2.8 V for a set bit, 1.0 V for a clear one), so the trims ran at the
wrong code and chose code 0 at tt. Why the second term kept a value of 1
was not found. The selector is now a ternary on the node select, driven
by a source of value vdd*direct, and an operating point at codes 512 and
700 read every bit right before the runs above.

### Numerical floor without the multiplexers

The bench without kit multiplexers (e86b05b) was read the same way: a copy
at ss with the main run lengthened to 3.20 us, its control block as in the
copy above, run with `signoff sim` on a throwaway configuration naming it,
2026-12-21, in 847 s. It trimmed to code 694 and read window 0 exactly as
the bench's own run at ss (0.671 ppm, 0.626 deg).

| Window (periods from the bench's edge) | lock_err_ppm | phase_drift_deg |
|---:|---:|---:|
| -3 | 0.39 | 0.70 |
| -2 | 0.10 | 0.68 |
| -1 | 0.98 | 0.66 |
| 0 (the bench) | 0.67 | 0.63 |
| +1 | 0.69 | 0.79 |
| +2 | 0.55 | 0.89 |
| +3 | 3.21 | 0.83 |

The floor of lock_err_ppm at ss is 3.21 ppm, and that of phase_drift_deg
0.89 deg. Over the 22 periods the mean phase of a period had 0.36 deg rms
about its mean and moved by 0.44 deg rms from one period to the next, and
four-period fits of those mean phases read 2.1 to 33.1 ppm, so the
simulator's scatter is about as before and the 16-period read stays well
clear of it. The copy's deck is not committed.

### Figures at the three corners

The bench was run with `signoff sim signoff/ilro8.toml top --corner C` with
bench/top.sp and bench/measure_lock_error.inc as committed in 3bb719b,
2026-12-21, three runs at a time on the shared machine. The ss run
read exactly window 0 of the copy above. The figures before are those of
the CI run of 44ac8a2 at tt and ss and of the CI run of a8a6801 at ff.

| Corner | Code | lock_err_ppm before | lock_err_ppm now | phase_drift_deg now | CPU time before (s) | CPU time now (s) |
|---|---:|---:|---:|---:|---:|---:|
| tt | 460 | 9.19 | 0.71 | 0.97 | 2,293 | 3,241 |
| ss | 694 | 34.6 | 2.58 | 1.06 | 1,831 | 2,544 |
| ff | 757 | 0.66 | 2.81 | 0.48 | 2,430 | 3,468 |

function is met at tt, ss and ff with a numerical floor of 3.76 ppm at ss,
and phase_drift is met at every corner (worst 1.06 deg at ss, against 0.373
deg at tt in the CI run of 44ac8a2).

### Cost

The read adds 0.54 us of locked ring to the main run, 18 % of the simulated
time of a corner. The main run now ends one ring cycle after the window
instead of 0.10 us after it, which is the only cut found that leaves every
figure as it was. No other part of the bench can be shortened without a
figure. The trims need their 200 ns of bias settling, and lo_ctrl sets the
wake and the eight reference cycles to inj_en. The CPU times above are
39 to 43 % over the CI run, but they come from a machine shared by up to
eight ngspice processes. The four-period bench of c0b0dbb, run the same way
at tt after them (`signoff sim` on a throwaway configuration naming that
deck), read 9.19 ppm and 0.373 deg as in CI and took 2,343 s, against
3,241 s for the new bench. That run shared the machine with fewer processes
over its last part, so the 38 % between the two likely overstates the cost.
The added 18 % of simulated time is all locked ring, which costs more per
us than the sleeping start of a run. Either way the bench costs more CPU
than before, and the CPU record stays over its ceiling.

In the CI run of d4e387c, 2026-12-21, the bench took 2,299, 1,937 and
2,621 s at tt, ss and ff, against 2,293, 1,831 and 2,430 s in the CI run
of 44ac8a2, so on a machine that runs only the sign-off the longer read
costs about 5 %.

Most of that time was not the macro. The 22 kit multiplexers that chose
between the trims' direct drive and lo_ctrl took more device evaluation
than the whole macro in every run. With behavioural sources in their place
(e86b05b) the bench took 942, 727 and 1,010 s at tt, ss and ff, at the same
trimmed codes and iteration counts (Bench changes, section "Whole-macro
bench without kit multiplexers").
In the CI run of 2fc623d it took 948, 774 and 1,047 s and read the same
figures as those runs.

### make top

`make top` runs the bench at tt as before and follows its log, printing
each run of the bench as it is reached with the minutes since the start,
then the two figures and signoff's own lines. The trim runs name
themselves in the log. The tt run of e86b05b above was started through it
and printed the lines below before signoff's verdict, 16 minutes in all
beside five other ngspice runs.

```
[0 min] top: two trim runs on direct drive
[0 min] trim: run 1 at code 512
[1 min] trim: run 2 at code 451
[2 min] trim code 460, about 403.54 MHz, slope 0.140868 MHz per code
[2 min] top: main run at code 460, to 2.96 us
[15 min] top: read of 16 periods from 1.68534 us
[15 min] lock_err_ppm = 1.20687
[15 min] phase_drift_deg = 0.786125
```
