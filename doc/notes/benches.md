# Bench design notes

The failures below were met while the benches were cut down to the CI
budget and then moved to the drawn core. Sections 8, 11 and 12 describe
benches and what they found; the others are each recorded with their cause
and fix.

## 1 Phase samples near the edge of their lock range

### Failure

With the phase bench started at the lock point, mismatch sample 1 at ss and
0 C read 1.19 deg2, and the old bench 1.54 deg2, while the same sample
trimmed by two runs read 0.80 deg2.

### Cause

Both benches trimmed each sample by one free-running run at code 512 and a
fixed slope of 0.094 MHz per code. The sample's own slope was 0.099 MHz per
code, so it was trimmed about 0.8 MHz low, near the edge of its lock range,
where the injection disturbance of the injected stage is large and moves
steeply with the code.

### Fix

Each sample is trimmed by the two free-running runs of trim.inc, as the SAR
trims a part to within 0.2 MHz.

## 2 Trims read while the bias settled

### Failure

With the L=1.5 bias mirrors the free-running frequency read over 10 cycles
from 30 ns was up to 1.1 % high (tt, code 512: 440.3 against 435.5 MHz from
100 ns on), which would trim a part about 4 MHz off and outside its lock
range (kick check of the early free-running frequency, `signoff sim` at tt,
ss and ff on a throwaway configuration, 2026-12-20).

### Cause

The ring starts from an operating point with its starved rails at the
supplies. When it starts, the rails sag by more than 100 mV, and the larger
starve devices couple that step onto vbp and vbn, which the DAC's diodes
restore in about 100 ns.

### Fix

Every trim and the dac bench's gain runs read from 100 ns, where the
reading stays within 0.03 % of its value at 200 ns at every corner.

## 3 Control-language traps

### Failure

A comparison in a `let` (for example `let tighter = a < b`) failed or read a
file, a reference period passed through a variable gave a lock error of
0.5 ppm for an exact 403.52 MHz input, and a carry measure fed a short list
printed figures.

### Cause

In ngspice's control language `<` and `>` outside `if` are redirections, a
variable set by `$&` keeps only the digits that numdgt prints, and a list
read past its end gives no error.

### Fix

The measures use `lt`, `gt` and `eq`, compute the reference period where
they use it, and check the length and range of their inputs and fail
otherwise. Known-answer tests (tests/test_measure.py) hold each of these.

## 4 Lock runs that ended before the phase settled

### Failure

With the lock bench's runs cut to 0.65 us after inj_en, both runs at the
lower code at tt ended with their last four samples spread over 3.6 and 3.8
deg, and one reported 99 (`signoff sim ... lock --corner tt`, circuit of
db23b84).

### Cause

After the first injection the phase closes on its final value by about 0.6
a reference period, so at 0.65 us the last samples were still about 2 deg
from it.

### Fix

The samples are taken up to 0.9 us after inj_en, and the final phase is
taken from the run whose last four samples lie closer together. The last
sample falls 0.83 us after inj_en, and each run stops three ring periods
after it, which leaves room for the start shift of the second run and for
the sample's own lo0 edge.

## 5 Whole-macro run shorter than its window

### Failure

The first version of the faster top bench ended its main run at 2.15 us,
and the lock-error window reached past it (`signoff sim ... top --corner
tt`).

### Cause

lo_ctrl raises en about 0.29 us after the wake pin and inj_en 8 reference
cycles later, at about 0.97 us, so the window from 1.0 us after inj_en ends
near 2.37 us.

### Fix

The main run ended at 2.42 us. The read now covers 16 reference periods
from the first reference edge 0.65 us after inj_en (whole-macro design
notes, section 3), which is 1.685 us at every corner, so the main run ends
at 2.96 us, one ring cycle after the window. An inj_en one reference cycle
late moves the window past the run, and the read then fails on a missing
lo0 rise instead of reading a shorter window.

## 6 DAC current read from a running ring

### Failure

Two runs of the dac bench that differed only in the PA load read the DAC
output at code 0 as 20.90 and 20.79 uA.

### Cause

The current was read at the last time point of a free-running run, where
the starve pulses ripple the vbn diode current by about 0.5 %.

### Fix

The current is read from an operating point at each code.

## 7 Lock error biased by the sawtooth

### Failure

The lock-error measure of the whole-macro bench first fitted one line
through every lo0 rise of four reference periods. On lo_core at tt, woken
and locked as in the whole-macro bench, it read 58 ppm while the phase,
read once per reference period, moved by 0.64 deg over the same window, a
locked ring (hand-made copy of the power bench with the wake of the top
bench, `signoff sim` at tt and ss on a throwaway configuration).

### Cause

A locked ring runs at its free-running frequency between injections and is
pulled back at each one, so the rises carry a sawtooth that repeats every
reference period. A single line through them picks up a slope from it. On a
known-answer case with an 18 deg jump per period the single line read 12.3
ppm for an exactly locked input.

### Fix

The fit gives each of the 32 ring cycles of a period its own intercept and
shares one slope against the period index, so the sawtooth drops out. The
known-answer tests include the sawtooth case.

## 8 Ring core bench

bench/ring.sp reads the step symmetry of ring_core alone, for the row
phase_symmetry of signoff/ring_core.toml. The core runs free with injection
off, each phase loaded by its phase buffer, the buffer's tap by tap_dummy
and its lo output by a PA slice. The bias is a bench current into copies of
the vbn diode pair, mirror and vbp diode of starve_dac, trimmed to
403.52 MHz by one secant step over two runs, which read the frequency over
10 ph0 cycles from 200 ns (first written as 20 cycles from 100 ns, see
section 10 and the table below). A third run at the trimmed current gives each
phase's mean over 32 rising crossings at mid-supply, and step_error_deg is
the largest deviation of an adjacent step from 45 deg. Every run limits the
time step to 20 ps. At 50 ps the schematic read up to 0.038 deg, which is
the numerical floor of the measure (tt, run below). The deck probes only
ph0 to ph7, so it runs unchanged on the flat extracted netlist. The rising
edges come in the order ph0 to ph7, and 5 fF added on ph3 in a hand-run
copy at tt raised the step from ph2 to ph3 to 47.52 deg.

The table below gives the figures of the schematic, from
`signoff sim signoff/ring_core.toml ring --corner C -j 1`, 2026-12-21.

| Corner | step_error_deg | f_ring_mhz | Trimmed bias (uA) | CPU time (s) |
|---|---:|---:|---:|---:|
| tt | 0.0064 | 403.52 | 25.20 | 58 |
| ss | 0.0056 | 403.50 | 27.39 | 42 |
| ff | 0.0017 | 403.52 | 28.19 | 63 |

On the extracted core, in the CI run of a8a6801, the same bench read 0.185,
0.268 and 0.172 deg at tt, ss and ff, at 403.72, 403.51 and 403.52 MHz, in
104, 94 and 103 s.

## 9 Ring core schematic without its children

### Failure

The first `signoff sim signoff/ring_core.toml ring` stopped with a
configuration error, because the schematic of ring_core has no subcircuit
delay_cell.

### Cause

signoff reads a listed cell from its schematic files alone and drops the
deck's copies of those files, so the children that ip/ring_core.sp uses
were missing.

### Fix

The library of ring_core.toml lists ip/delay_cell.sp and ip/phase_net.sp
beside ip/ring_core.sp as its schematic.

## 10 Trims read while the drawn core's bias settled

### Failure

On the extracted core the lock_range bench at ff held the upper probe
4.54 MHz off and lost the lower one (-0.42 MHz), where both should sit near
2 MHz (`signoff sim signoff/ilro8.toml lock_range --corner ff`, 2026-12-21).

### Cause

The starve devices of the drawn core carry 1.77 times the gate area of the
schematic's, so vbp settles more slowly after the ring starts. Copies of the
freerun deck run by hand read f(0) at ff 3 % low over ten cycles from 100 ns
and settled by 200 ns (0.2 % at tt, 0.3 % at ss and 70 C, 0.1 % at ss and
0 C). A trim read from 100 ns at ff therefore chose a code about 2.5 MHz too
fast.

### Fix

Every trim and every free-running figure except the phase samples was
then read from 200 ns: trim.inc through the benches that set trim_from
(lock, lock_range, power, top), and freerun, range_high, range_low, dac and
ring directly. freerun, range_high, range_low, dac, model_ring and power now
start the ring with its rails at their running level and read from 120 or
140 ns (section 15). The phase samples run at ss only, where the error at 100 ns is at
most 0.3 %. They first kept 100 ns for CPU time, which read the first four
samples at ss and 0 C 0.19 to 0.22 MHz fast. Since c4600f2 they start the
rails at their running level as well and read their trims from 80 ns, where
the ring reads 0.06 to 0.10 MHz slow on the same samples and the trimmed
code lies within one code of a reading from 100 ns (Bench changes, section
"Phase trims from the running rails").

## 11 Phase-noise estimate

bench/noise.sp holds cell 1 of the ring at the instant ph1 rises through
mid-supply, with both inputs at the trip point found by a 1 mV dc sweep.
Its outputs carry the next cell, phase_net with the other phases held at
their levels, a phase buffer with its PA slice and tap load, and 37 fF of
wiring each. vbp and vbn come from an operating point of starve_dac at the
lock code of the lock bench in the CI run of a8a6801 (460 at tt, 694 at ss)
and reach the cells through quiet sources. tools/phase_noise.py turns the
output noise and the node impedance into a noise current, a transition
jitter and the free-running phase noise, and writes doc/phase_noise.md.

In `make noise` at tt and ss, 2026-12-21, the white noise current at ph1
was 5.59 and 3.50 pA/rtHz, the flicker corner 28 and 13 MHz, and the
estimate of the free-running ring -107.0 and -109.3 dBc/Hz at 1 MHz. The
network resistors gave 11.8 % and 22.2 % of the white noise power. A lone
res_high_po_1p41 of the network's length read 1.000 times 4kTR at both
corners, so the kit's poly resistors make their thermal noise in .noise.
The estimate rests on the slew of the locked ring; with the slew from the
cell's DC current at the trip point it would be 15 to 30 dB worse, which
bounds its uncertainty. The runs took 15 and 12 CPU seconds.

## 12 Phase bench without phase_net

`make nonet` extracts ring_core through `signoff extract`, and
tools/nonet_netlist.py writes two copies in the build folder: the extraction
unchanged, and one where both ends of each of the 16 network halves are
tied to the link node between them, with a 1e15 ohm path to ground on each
link node. No resistor instance is removed, so every device keeps its
mismatch draw. bench/nonet/nonet.toml includes the sign-off configuration
and gives ring_core one of the two copies as its netlist. With the whole
extraction (`make nonet-check`, that is `signoff sim bench/nonet/nonet.toml
phase --corner ss --samples 2 --at temp=0 -D network=net`, 2026-12-21)
samples 1 and 2 read dev_ms_deg2 = 0.26507 and 0.80107 and trimmed to codes
694 and 669, as in the CI run of a8a6801 (0.265072 and 0.801067), in 108
and 111 CPU seconds.

Without the network (`signoff sim bench/nonet/nonet.toml phase --corner ss
--samples 20 -j 3`, 2026-12-21) all 40 samples failed in the first
free-running trim run, which found no lo0 edge after 100 ns, in 1,027 CPU
seconds together. A hand-run copy of the deck of sample 1 at 0 C, free
running at code 420, oscillated for about two cycles and settled within
8 ns with ph0 and ph4 both at 33 mV and ph1 at 1.61 V. Without the network
the ring is a loop of eight inverters with a static state, and the cell's
latch of about 4 % of the main pair is too weak to hold ph(k) and ph(k+4)
apart. The phase spread without the network therefore cannot be measured on
this cell; it would need a cell whose latch sustains the oscillation alone,
which is another design. doc/nonet_phase.md lists the samples beside those
of the CI run (mean dev_ms_deg2 0.408 deg2 over 40 samples with the
network).

## 13 Temperature set in the control section

### Failure

The first ss run of the noise bench read a lone res_high_po_1p41 at 1.099
times 4kTR (`make noise`, 2026-12-21), where a resistor must read 1.000.

### Cause

The deck set the temperature by `option temp` inside .control. The
analysis then ran at 0 C, but the resistor noise was still that of the
27 C in the netlist, and 300.15/273.15 is 1.099.

### Fix

The temperature is set by `.option temp` in the netlist, which the make
target edits for each corner; the control section keeps only a copy of it
for printing. Both corners then read 1.000.

## 14 Lock range drift read during start-up

### Failure

At four crossings of the corners the lock_range bench read its narrower
edge below 1 MHz (-0.29 MHz at ff_rc_high) while the two edges added up to
3.7 to 4.2 MHz, and both probes reported a held lock. At ff_rc_high the
lower probe, set 2 MHz slow, read a free-running frequency of 403.81 MHz.

### Cause

Each probe run starts the ring from its initial condition at t = 0, and the
free-running drift was read from the phase samples at 45, 124 and 203 ns.
For its first reference period after start-up the ring runs several MHz
fast (410.1 against 405.3 MHz at ff_rc_high), while the starved rails and
the bias settle. The drift was then about 2.2 MHz too fast in both probes,
so one held offset read 2.2 MHz larger and the other 2.2 MHz smaller, and
their sum was unchanged. The trims already read from 200 ns.

A second, smaller error came from the unwrapping. A sample is the delay to
the next lo0 rise, so it wraps at one period of the running ring, not at
360 deg of the locked period, and a step across the wrap was off by about
1.8 deg (0.06 MHz) at a 2 MHz offset.

### Fix

The reference and the samples start at 160 ns, so the first sample is read
at 200 ns as in the trims, and differences of samples are unwrapped by the
ring's own period. A run whose two free-running steps differ by more than
6 deg (0.2 MHz) has not settled and fails. The known-answer case
tests/cases/measure_lock_range.sp drives the bench's own control section
with an ideal ring (held offsets, skewed probes in both orders, a slip, a
start-up error, an unsettled ring and a missing edge). Each probe run is
0.155 us longer, which adds about 9 % to the simulated time of the bench.

## 15 Starved rails started at their running level

The ring starts from an operating point in which only the cell that drives
ph0 and ph4 carries current. The rails of the other cells (vtop and vbot)
sit near the supplies with their starve devices in triode. When the ring
starts, the rails fall to their running level, the starve devices enter
saturation and give up part of their channel charge to vbp and vbn, and the
DAC restores the bias over about 100 ns. That kick is most of what the
200 ns wait of section 10 covered.

The running level of the rails was read from hand-run copies of the
range_high deck of the extracted core, as the mean over 100 ns from 200 ns.
The ss rows are mismatch sample 1 and the ff rows have no mismatch.

| Corner | Code | vtop (V) | vbot (V) |
|---|---:|---:|---:|
| ss, 1.62 V, 0 C | 0 | 1.433 | 0.150 |
| ss, 1.62 V, 0 C | 512 | 1.450 | 0.143 |
| ss, 1.62 V, 0 C | 1023 | 1.463 | 0.135 |
| tt, 1.80 V, 27 C | 0 | 1.478 | 0.222 |
| ff, 1.98 V, 70 C | 0 | 1.483 | 0.300 |
| ff, 1.98 V, 70 C | 512 | 1.531 | 0.306 |
| ff, 1.98 V, 70 C | 1023 | 1.563 | 0.305 |

The decks of freerun, range_high, range_low, dac, model_ring and power set
the eight rails by `.ic` to

    rail_top = 1.478 + 0.14 (vdd - 1.8) + (0.055 + 0.139 (vdd - 1.8)) code/1023
    rail_bot = 0.222 + 0.42 (vdd - 1.8)

which meet the table within 20 mV. The node names are those of the
extracted core. A schematic core names its rails otherwise, so there the
`.ic` entries are skipped with a warning and the ring starts as before.
ngspice rejects a whole `.ic` line at the first node it does not know, so
each rail has a line of its own. A change of the cell that moves the rails
must refit these two lines, since a stale fit only brings the kick back and
makes the readings less settled without failing them.

The frequency over 20 lo0 cycles from a given time, in hand-run copies, is
listed below. The settled value is the mean of the readings from 200 to
340 ns (tt) or the reading from 300 ns (ss, ff).

| Case | Start | 60 ns | 100 ns | 140 ns | 200 ns | Settled |
|---|---|---:|---:|---:|---:|---:|
| ss, code 1023, sample 1 | operating point | 433.961 | 433.219 | 433.054 | 433.036 | 433.06 |
| ss, code 1023, sample 1 | rails at 1.464 and 0.136 V | 432.834 | 433.005 | 433.063 | 433.115 | 433.05 |
| tt, code 0, sample 1 | rails from the fit | | 336.199 | 336.245 | 336.208 | 336.21 |
| ff, code 0 | operating point | 299.758 | 299.860 | 304.471 | 306.415 | 306.21 |
| ff, code 0 | rails at the table's values | 306.647 | 306.486 | 306.283 | 306.176 | 306.20 |
| ff, code 0 | rails 0.3 and 0.14 V off | 300.330 | 303.857 | 305.848 | 306.364 | 306.21 |

At code 1023 the rails' start leaves the reading within 0.01 % of its
settled value by 100 ns, so range_high reads from 120 ns. At code 0 a slow
transient of about 0.1 % remains at 60 to 100 ns even with exact rails,
because the starve pulses shift the mean of vbp and vbn and the DAC's loop
follows with a time constant of about 50 ns. The benches that run code 0
(freerun, range_low, dac, model_ring) and the power bench's trims therefore
read from 140 ns, where the
error is about 0.03 % at ff and 0.01 % at tt. Read from 200 ns after the old
start, the ff reading was 0.07 % above its settled value.

Stepping the code inside one run, in place of a new run for each code, was
tried and rejected. In a hand-run copy at ff that stepped the code from 0 to
512, 1023 and 16 every 200 ns, the frequency overshot by about 2 % after
each step, and 110 to 130 ns after a step it still moved by 0.06 to 0.8 %
between readings 20 ns apart. A step therefore needs about as long as a
new run, and the DAC's own step is the larger disturbance.

