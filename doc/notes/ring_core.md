# Ring core design notes

The failures below were met while sizing delay_cell, phase_net, the phase
buffer and the slimmer. Each is recorded with its cause and fix.

## 1 The ring was not starved

### Failure

With the starve devices at 8 times the DAC diodes (about 200 uA a cell) the
ring ran at 750 to 886 MHz over the DAC range, and a 1.5 times change of
current moved the frequency by only 1.18 times.

### Cause

The plan took 200 uA as the starve current, but that is the peak current
while a node slews. The starve devices deliver the average current, which is
about 2 C V f, near 80 uA a cell at 403.5 MHz. At 200 uA the inverters could
not draw what the starve devices offered, the virtual rails sat within
0.1 V of the supplies, and the inverters, not the starve current, set the
delay.

### Fix

The starve devices were cut to 5.75 times the DAC diodes (about 125 to
185 uA a cell over the code range), the main inverters were doubled so that
the unstarved ring is well above 540 MHz at ss, and the buffer's first stage
was doubled to 6 um2 of gate, which brings the node to the 70 fF the
frequency plan assumes. The rails now sag and the frequency follows the
current (see the starve sweep record made by `make sweep`).

## 2 The ring did not lock

### Failure

With injection devices of W=1 (NMOS) and W=2 (PMOS) and a five-inverter
slimmer, a ring 1.2 MHz off 403.52 MHz stayed at its free-running
frequency.

### Cause

The slimmer's pulse was only 83 ps wide at tt, and the injection devices
were too small to move a 70 fF node far in that time.

### Fix

The injection devices are W=3 and W=6 (with equal dummies on the opposite
outputs), and the slimmer's delay line is a kit delay buffer plus one
inverter, which gives 0.38 ns at tt, 0.61 ns at ss and 0.29 ns at ff, under
half a ring period at every corner. From 0.3 MHz above, the ring now settles
within 0.28 us from an arbitrary start and 0.20 us from the opposite start
(lock bench at tt, first cut of the DAC).

## 3 Bench measures lost between runs

### Failure

The first runs of the trim, lock and startup benches failed with "no such
variable" after their second transient.

### Cause

A vector made by `let` in an ngspice control block belongs to the plot of the
analysis that was current, and a new transient makes a new plot.

### Fix

Values that must live across runs are kept in control variables (`set`),
which the benches read back with `$name`.

## 4 The slip run never slipped

### Failure

The lock range bench was first written to set the ring about 1.5 MHz off
403.52 MHz, let its phase slip through every injection phase, and take the
edges of the lock range from the largest corrections per injection. The ring
did not slip at any offset that was tried. The table below gives the offset
of each run (its free-running frequency less 403.52 MHz) and what the phase,
read once per reference period, did after inj_en.

| Offset (MHz) | Corner | Phase after inj_en |
|---:|---|---|
| +1.53 | ss | locked within 3 periods |
| +1.75 | tt | locked within 3 periods |
| +3.06 | ss | locked |
| +3.11 | tt | locked |
| -2.94 | tt | locked, ringing that falls by 0.82 a period |
| -3.32 | ss | ringing of about 6 deg peak to peak that does not die out in 12 periods |
| +4.98 | ss | locked |
| +5.10 | tt | locked |
| -4.87 | tt | two-period orbit, 64 deg peak to peak |
| -5.25 | ss | two-period orbit, growing to 8 deg peak to peak |
| +6.04 | tt | locked |
| -5.72 | tt | two-period orbit, 44 deg peak to peak |

### Cause

The injection devices (W=3 and W=6) driven for 0.38 ns reset most of the
ring phase at each reference edge. Corrections of up to 170 deg per
injection were measured, against the 28 deg that a lock range of 1 MHz
needs. Such a correction reaches the midpoint to the next reference harmonic
(6.3 MHz), so below that offset no slip sweeps every phase, and the largest
correction no longer marks an edge. On the slow side the correction falls
faster than the phase rises (a slope near -1.8 at 2.94 MHz slow, tt), so the
locked phase overshoots every period. Where the slope passes -2 the phase
alternates between two values instead of settling.

### Fix

The bench now sets the ring 2 MHz fast and then 2 MHz slow after a
free-running trim. A run whose last four once-a-period phases lie within
2 deg of their mean has locked, and its held offset (from the free-running
drift at the start of the same run) is reported as a lower bound of that
edge. A run that slips a whole turn by less than half a turn a period still
gives its edge from the largest correction, and any other run fails, so an
orbit or a slow ringing at the probe offset cannot pass.

The slow-side orbit is a hazard for the transmitter, because the phase then
alternates every reference period and puts spurs 6.3 MHz either side of the
carrier. The phase keeps swinging from about 3.3 MHz slow at ss and from
between 3 and 5 MHz slow at tt, far outside the trim error and the drift
that a held code allows, and the circuit is not changed.

The runs in the table are `signoff sim signoff/ilro8.toml lock_range` with
the earlier slip settings (1.5, 3, 5 and 6 MHz offsets), 2026-12-20.

## 5 Lock range

The lock range bench (bench/lock_range.sp) trims the code to 403.52 MHz,
then runs the ring 2 MHz fast and 2 MHz slow with injection. The probe
offsets differ from 2 MHz by up to 0.25 MHz, because the code is chosen with
the trim's secant slope. Every probe locked within 0.5 deg, so each figure
below is the offset that the ring held, and the edges lie further out. The table gives the figures of one
`signoff sim signoff/ilro8.toml lock_range --corner C` run at each corner,
2026-12-20.

| Corner | lock_up_mhz | lock_down_mhz | lock_range_mhz | CPU time (s) |
|---|---:|---:|---:|---:|
| tt | 2.104 | 1.918 | 1.918 | 458 |
| ss | 1.999 | 2.243 | 1.999 | 448 |
| ff | 2.191 | 2.045 | 2.045 | 430 |

Two check runs outside CI used the same bench with 3 MHz probes. At ff both
sides locked, 3.084 MHz fast and 2.875 MHz slow. At ss the fast side locked
at 3.056 MHz, but at 3.32 MHz slow the phase rang at about 8 deg peak to
peak for the whole run, and the bench failed as intended. ss is therefore
the weakest corner, with the slow edge of a settled lock between 2.24 and
3.32 MHz, and it is the corner of the lock_range row. Once locked, the
corrections scatter by about 1 deg from one period to the next, which is
0.04 MHz, so the held offsets are known well beyond the row's margin.
