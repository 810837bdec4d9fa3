# Crossed corners

The sign-off corners put slow devices with the low supply, cold, and high
resistors and capacitors (ss), and fast devices with the high supply, hot,
and low passives (ff). The specification's ranges also allow the crossings
below, and each block's shortest bench was run once at each of them with
`make crossed` (configuration bench/crossed/crossed.toml, nominal devices,
no mismatch). They are not part of CI.

| Crossing | Process | Supply (V) | Temperature (C) | Resistors and capacitors |
|---|---|---:|---:|---|
| ss_hot | ss | 1.62 | 70 | high |
| ss_cold_high | ss | 1.98 | 0 | high |
| ff_hot_low | ff | 1.62 | 70 | low |
| ss_rc_low | ss | 1.62 | 0 | low |
| ff_rc_high | ff | 1.98 | 70 | high |

## 1 Results on the revision B core

The free-running range of the revision B core (starve devices and ring
bias diodes at L=3, redrawn) was read at every crossing with `signoff sim
bench/crossed/crossed.toml freerun --samples 0` on commit 9c326c9,
2026-12-22, from the rail levels of that commit. The levels refitted
after it moved f(0) and f(1023) by at most 0.7 MHz at tt, ss and ff
(Bench changes, Starved rails of revision B).

| Crossing | f(0) (MHz) | f(1023) (MHz) |
|---|---:|---:|
| ss_hot | 330.4 | 463.5 |
| ss_cold_high | 301.7 | 437.2 |
| ff_hot_low | 371.7 | 529.8 |
| ss_rc_low | 329.0 | 456.5 |
| ff_rc_high | 347.0 | 498.9 |

The range covers 395 to 412 MHz at every crossing, with 23.3 MHz to spare
at ff_hot_low (code 0) and 25.2 MHz at ss_cold_high (code 1023). The
start-up, prescaler, DAC loop and lock range benches were not run at the
crossings on this core. Their figures in section 2 are those of the former
core and stand only for it.

## 2 Results on the former core

The benches ran again on commit 1613969, 2026-12-21, with the drawn ring
core simulated from its extraction, as in every sign-off bench
(`signoff sim bench/crossed/crossed.toml BENCH --corner ss_hot,ss_cold_high,ff_hot_low,ss_rc_low,ff_rc_high --samples 0`
for freerun, startup, prescaler and dac_loop). The lock range column comes
from the same command for lock_range on commit 4f4c556, 2026-12-21, after
the bench change of section 2.1. The limits are the specification's (395
and 412 MHz) and the project's rows.

| Crossing | f(0) (MHz) | f(1023) (MHz) | Start-up (us) | Prescaler | Phase margin (deg) | Lock range up, down (MHz) |
|---|---:|---:|---:|---|---:|---|
| ss_hot | 356.3 | 464.0 | 0.218 | divides 230 to 800 MHz | 65.4 | 2.04, 2.08 |
| ss_cold_high | 293.4 | 429.4 | 0.159 | divides 230 to 800 MHz | 64.8 | 2.05, 1.79 |
| ff_hot_low | 390.0 | 545.5 | 0.159 | divides 230 to 800 MHz | 52.7 | 2.65, 1.59 |
| ss_rc_low | 353.2 | 455.7 | 0.294 | divides 230 to 800 MHz | 52.8 | 1.99, 2.11 |
| ff_rc_high | 280.2 | 419.1 | 0.086 | divides 230 to 800 MHz | 65.5 | 1.75, 2.24 |

Every figure meets its row. The free-running range now covers 395 to 412
MHz at every crossing, with 5.0 MHz to spare at ff_hot_low (code 0) and
7.1 MHz at ff_rc_high (code 1023). The span f(1023)/f(0) is 1.29 to 1.50,
against 1.18 to 1.40 on the schematic core, and f(0) at the crossings where
it was too high fell by 30 to 52 MHz. The cause was not isolated: the
changes between the two runs are the drawn core's wiring load and the
doubled main inverters and larger starve devices that it needed (Ring core
design notes, section 10). Start-up, the prescaler and the DAC loop's phase
margin hold at every crossing.

Both probes of the lock range bench held their lock at every crossing, so
each edge is at least the offset it held, 1.59 to 2.65 MHz. The edges
differ because the probes landed at different offsets, not because the lock
is off-centre (section 2.1).

CPU time of these runs, from their logs: freerun 1,652 s for the five
crossings, startup 302 s, prescaler 788 s, dac_loop 26 s and lock_range
5,731 s (4,746 s on commit 1613969, before the change of section 2.1).

### 2.1 Lock range at the crossings

On commit 1613969 the lock range bench read the narrower edge below its row
at four crossings, while the two edges added up to 3.7 to 4.2 MHz. The
probes had read their free-running drift from phase samples at 45, 124 and
203 ns after the ring started. For about its first reference period the
ring runs several MHz fast while the starved rails and the bias settle, so
the drift read too fast in both probes. A held offset is read from that
drift, so one edge read about 2 MHz too wide and the other 2 MHz too narrow.

The probe runs of ff_rc_high were repeated with six free-running samples
from 45 ns before inj_en, in a copy of the bench on commit c0b0dbb. The
table below gives the free-running frequency read over each reference
period and the trim's estimate for the same code.

| Probe | Code | 45 to 124 ns (MHz) | 124 to 203 ns (MHz) | 203 to 282 ns (MHz) | 282 to 520 ns (MHz) | Trim's estimate (MHz) |
|---|---:|---:|---:|---:|---:|---:|
| Upper | 927 | 410.14 | 404.93 | 405.25 | 405.25 to 405.31 | 405.47 |
| Lower | 899 | 406.68 | 400.99 | 401.30 | 401.26 to 401.30 | 401.52 |

The drift read from 45 ns gave 407.52 and 403.81 MHz, about 2.2 MHz fast,
and the unchanged bench on commit c0b0dbb read 4.00 and -0.29 MHz at
ff_rc_high. With the drift read from 362 to 520 ns, the same runs held 1.79
and 2.23 MHz. At ss_hot the copy read 407.30 and 403.12 MHz from 45 ns
against 405.60 and 401.44 MHz once settled. The bench now starts the reference and its samples at
160 ns, so the first sample is read at 200 ns as in the trims, and a run
whose two free-running steps differ by more than 6 deg (0.2 MHz) fails as
unsettled. A sample wraps at one period of the running ring, and
differences of samples are now unwrapped by that period rather than by
360 deg, which removes an error of up to 1.8 deg on a step across the wrap.

The table below gives both edges, the upper first, before and after the
change, and the free-running frequency that each probe held after it.

| Crossing | Before, 1613969 (MHz) | After, 4f4c556 (MHz) | Upper probe (MHz) | Lower probe (MHz) |
|---|---|---|---:|---:|
| ss_hot | 3.78, 0.38 | 2.04, 2.08 | 405.56 | 401.44 |
| ss_cold_high | 3.50, 0.42 | 2.05, 1.79 | 405.57 | 401.73 |
| ff_hot_low | 0.53, 3.34 | 2.65, 1.59 | 406.17 | 401.93 |
| ss_rc_low | 2.67, 1.43 | 1.99, 2.11 | 405.51 | 401.41 |
| ff_rc_high | 4.03, -0.27 | 1.75, 2.24 | 405.27 | 401.28 |

The before figures were read on commit 1613969, whose slimmer pulse was
narrower (about 0.39 ns at tt against 0.55 ns now). The unchanged bench on
the present circuit read 4.00 and -0.29 MHz at ff_rc_high, so the change of
bench, not of circuit, moved the edges. Every probe held within 1.5 deg, so
none of these runs locates an edge, and the lock range at each crossing is
at least the narrower figure. The bench design notes, section 14, record
the failure with its cause and fix.
The spread of the held offsets (1.59 to 2.65 MHz) comes from where the
probes landed. At ff_hot_low the trimmed code (85, far from the trim's
first point at code 512) ran about 0.5 MHz above the trim's own estimate,
which moved both probes up. At ss_cold_high the trimmed code ran about
0.1 MHz fast, and the lower probe's 15 codes gave 1.92 MHz at 0.128 MHz per
code.

At the sign-off corner ss the row reads 1.88 MHz, with 1.88 and 2.10 MHz
held (`signoff sim signoff/ilro8.toml lock_range --corner ss` on commit
4f4c556, 1,017 CPU seconds on a loaded machine), against 1.42 MHz in the CI
run of 44ac8a2 (773 CPU seconds). The unchanged bench, run at ss on commit
c0b0dbb beside a second run of the new one, read 2.58 and 1.42 MHz in
846 CPU seconds, and the new one read 1.88 and 2.10 MHz again in 852 CPU
seconds. Each probe run is 0.155 us longer, about 9 % more simulated time
for the bench. The lower probe at ss took 249,458 iterations over 60,220
time points, against 225,797 and 54,424 before the change, and at
ff_rc_high 332,973 and 75,926 against 302,586 and 69,058, so the work grows
by about 10 % with the longer run, roughly 70 CPU seconds at ss in CI.

## 3 Results on the schematic core

The first runs were made on the schematic core before it was drawn. The
free-running range was run twice, on commit 9d5bcc5 (phase_net at w=1) and
on commit a1e02c1 (phase_net at the kit's width of 1.41 um, 5 % more node
capacitance). The other benches ran once, on 9d5bcc5.

| Crossing | f(0), w=1 (MHz) | f(1023), w=1 (MHz) | f(0), w=1.41 (MHz) | f(1023), w=1.41 (MHz) | Start-up (us) | Prescaler | Phase margin (deg) | Lock range (MHz) |
|---|---:|---:|---:|---:|---:|---|---:|---|
| ss_hot | 381.1 | 482.1 | 355.9 | 450.5 | 0.206 | divides 230 to 800 MHz | 65.4 | 1.95 |
| ss_cold_high | 318.4 | 438.5 | 295.7 | **409.2** | 0.157 | divides 230 to 800 MHz | 64.8 | 1.98 |
| ff_hot_low | **440.7** | 581.6 | **419.6** | 553.5 | 0.157 | divides 230 to 800 MHz | 52.7 | no figure |
| ss_rc_low | **426.9** | 503.7 | **405.3** | 478.9 | 0.287 | divides 230 to 800 MHz | 52.8 | no figure |
| ff_rc_high | 296.4 | 415.5 | 276.7 | **387.4** | 0.096 | divides 230 to 800 MHz | 65.5 | 1.84 |

Figures in bold miss the specification's range. Start-up is the worst of
the four initial states, lock range the narrower edge held by the
lock_range bench. At ff_hot_low and ss_rc_low the trim cannot reach 403.52
MHz, because code 0 already runs above it, so the lock_range bench probed
codes clamped at 0 and printed no meaningful edge (it reported -42.0 and
-24.9 MHz, which fail its row). The prescaler divides by exactly 32 over
230 to 800 MHz from both power-up states, and the DAC's carry steps at
these crossings stay at 1.20 to 1.40 LSB.

The free-running frequency moved much more with supply and passives than
the plan assumed, and the schematic core's span missed the range at four
crossings. That finding no longer holds on the drawn core, section 2.

## 4 Drift that a held code tolerates, schematic core

A code held from calibration stays locked while the free-running frequency
stays inside the lock range, at least 1.95 MHz at ss (lock_range bench).
The sensitivities at ss below come from the freerun bench on commit a1e02c1
at the sign-off corner ss (1.62 V, 0 C) and at ss_cold_high and ss_hot,
interpolated to the code that trims ss to 403.52 MHz.

The three freerun runs are listed below, with the sensitivities taken from
their differences. The code that trims ss to 403.52 MHz is about 684 by a
straight line between codes 0 and 1023 (the CI run's phase samples trimmed
to codes 620 to 660 under mismatch).

| Condition | f(0) (MHz) | f(1023) (MHz) | Run |
|---|---:|---:|---|
| ss, 1.62 V, 0 C | 344.4 | 432.9 | CI run of fa23588, freerun at ss |
| ss, 1.98 V, 0 C | 295.7 | 409.2 | `make crossed` freerun on a1e02c1 |
| ss, 1.62 V, 70 C | 355.9 | 450.5 | `make crossed` freerun on a1e02c1 |

The sensitivities and the drift a held code tolerates at ss follow.

| Figure | Code 0 | Code 1023 | Trimmed code (about 684) |
|---|---:|---:|---:|
| Supply (MHz per mV of vdda) | -0.135 | -0.066 | -0.089 |
| Temperature (MHz per C) | 0.164 | 0.252 | 0.223 |
| Supply drift held, at a 1.95 MHz lock range (mV) | | | 22 |
| Temperature drift held, at a 1.95 MHz lock range (C) | | | 9 |

The sensitivities are straight lines over 0.36 V and 70 C, so they are
estimates of the slope near the calibration point, and the lock range is
the narrower held offset of the lock_range bench at ss, a lower bound. A
part calibrated at one supply and temperature must be woken with tracking
(track high) when vdda may have moved by more than about 20 mV or the
temperature by more than about 9 C since.
