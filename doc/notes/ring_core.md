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


## 4 Frequency spread under mismatch

### Failure

Eight fixed-seed mismatch samples of the free-running frequency at ss read
f(0) from 334.0 to 378.7 MHz and f(1023) from 433.8 to 476.6 MHz, a sigma of
about 16 MHz (3.5 %). At ff, f(0) read 336.8 to 384.5 MHz. A part at 2.6 sigma
would miss 412 MHz at code 1023 at ss, and one at 2.2 sigma would stay above
395 MHz at code 0 at ff. The range_high bench on the same design read 449.0
to 476.9 MHz at ss, a sigma of 10.1 MHz (2.2 %) over its eight samples
(`signoff sim signoff/ilro8.toml range_high --corner ss --samples 8` on a
copy of the design before the fix, 2026-12-20).

### Cause

The vbn diode halves and the vbn-to-vbp mirror were W=1.5 L=0.5, about 4 mV
of threshold sigma each, and the vbp diode was W=6 L=0.5. Their error moves
the starve gates of all four cells at once, so the cells do not average it.
A DC copy of the DAC loaded by the four cells' starve devices (run by hand at
ss on 16 seeds) put the sigma of the cells' NMOS current at 2.8 % and of
their PMOS current at 5.9 % at code 0, while the DAC output itself varied by
1.0 %.

### Fix

Every device from the vbn diode to the cells' starve gates now has L=1.5. The
diode, mirror and vbp diode widths were scaled by three to keep their
overdrive, which gives nine times the gate area. vbn at ss and full scale
falls by about 70 mV in the DC copy, so the sources and output switches keep
more headroom. The starve devices are 3.67 times the diodes (section 5).

The sizes are listed below.

| Device | Block | W (um) | L (um) |
|---|---|---|---|
| xmndiode0, xmndiode1 | starve_dac | 4.5 | 1.5 |
| xmnmirror0, xmnmirror1 | starve_dac | 4.5 | 1.5 |
| xmpdiode | starve_dac | 18 | 1.5 |
| xmns | delay_cell | 33 | 1.5 |
| xmps | delay_cell | 66 | 1.5 |

### Results

The bench range_high reads f(1023) and range_low reads f(0) on lo_core, over
20 lo0 cycles from 100 ns, with eight fixed-seed samples at the two corners
nearest each limit (`signoff sim signoff/ilro8.toml range_high --corner ss,ff
--samples 8` and `range_low --corner tt,ss --samples 8`, 2026-12-20).

| Code | Corner | Mean (MHz) | Sigma (MHz) | Sigma/mean | Mean less or plus 3 sigma (MHz) | Limit (MHz) |
|---|---|---|---|---|---|---|
| 1023 | ss | 466.9 | 2.97 | 0.64 % | 458.0 | at least 412 |
| 1023 | ff | 457.0 | 4.45 | 0.97 % | 443.6 | at least 412 |
| 0 | tt | 373.7 | 4.73 | 1.27 % | 387.8 | at most 395 |
| 0 | ss | 371.9 | 3.22 | 0.87 % | 381.6 | at most 395 |

The range covers the corners plus 3 sigma at both ends. The sigma exceeds
1 % at tt and code 0 (section 6).

## 5 Longer starve devices sped the ring up

### Failure

With the devices of section 4 at three times W and L and the old ratio of
5.75, f(1023) at ss rose from 453.8 to 634.8 MHz and f(0) at ff from 359.2 to
529.0 MHz (range_high at ss and range_low at ff without mismatch, signoff
sim, 2026-12-20).

### Cause

In the running ring the starve devices are far out of saturation. With L=0.5
at ss and code 1023 the virtual rails averaged 74 mV above vss and 147 mV below
vdd (a copy of the range_high deck run by hand). Below saturation the channel
is tied to the drain, so about half of the starve gate capacitance, now nine
times larger, decouples each rail to its bias line. The rails then held up
during an edge and the inverters switched faster at the same bias.

### Fix

The ratio to the diodes was cut to 3.67 (W=33 and W=66), which gives equal
margins at ss code 1023 and ff code 0. In the same hand-run copy the rails
now sag further than with L=0.5 (122 mV and 163 mV), and the vdda current
falls from 0.49 to 0.44 mA, so the starve devices limit the ring more than
before. The corner order changed as a result. Code 0 is now highest at tt
and ss, not at ff, and code 1023 is lowest at ff.

The figures below come from signoff sim at each corner without mismatch on
the present design, 2026-12-20.

| Figure | tt | ss | ff | Before (worst) |
|---|---|---|---|---|
| f(0) (MHz) | 372.4 | 370.4 | 349.7 | 359.2 (ff) |
| f(1023) (MHz) | 500.2 | 465.0 | 455.2 | 453.8 (ss) |
| Power of ring, network, DAC and buffers (mW) | 1.579 | | | 1.776 (tt) |
| Start-up (us) | | 0.243 | | 0.183 (ss) |
| Lock settling (us) | | 0.279 | | |
| Smallest carry step, 20 samples (MHz) | 0.059 | 0.052 | 0.065 | 0.052 (ss) |
| Largest carry step, 20 samples (MHz) | 0.279 | 0.282 | 0.273 | 0.281 (ss) |

A copy of bench/dac_wake.sp at ss (run by hand) reads the wake from sleep
within 1 % at 0.30 us and 0.1 % at 0.72 us, as before (0.29 and 0.72 us).

## 6 Sigma above 1 % at tt and code 0

### Failure

range_low at tt reads a sigma of 4.73 MHz (1.27 %) over its eight samples,
against a target of 1 % (section 4).

### Cause

At tt the ring frequency follows the starve current more steeply than at ss
(12.0 against 8.9 MHz per uA of DAC output in the freerun runs), and code 0
runs the mirrors at their lowest overdrive. The DAC output itself varies by
about 0.8 % (dac_unit, 20 samples at tt), which alone gives about 0.6 % of
frequency.

### Fix

Not fixed. L=2 with the diodes scaled by four and a ratio of 3.2 (W=38.4 and
W=76.8 in the cells) read 0.80 % on the same eight seeds at tt and code 0 (a
copy of the range_low deck run by hand), but the ring's start then kicks vbp
so far that at ff the frequency is 3.3 % high 60 ns in and settles only after
about 150 ns. The free-running trims of the lock and phase benches read from
60 ns, so they would land several MHz off. L=2 can be taken once those trims
start later or the kick is removed.

### Later runs

The trims now read from 100 ns (bench notes, section 2). With phase_net at
the kit's width of 1.41 um and the DAC's two-level split, the eight samples
read a sigma of 0.88 % at tt and 0.65 % at ss at code 0, and 0.58 % at ss
and 0.85 % at ff at code 1023 (CI run of fa23588). Both changes alter the
devices that the fixed seeds draw for, so these are new draws and not the
same eight parts. The row is met with L=1.5, and L=2 was not taken.

## 7 The slip run never slipped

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

## 8 Lock range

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

## 9 The drawn core ran 40 % slow

### Failure

The first extraction of the drawn core (starve devices W=66 and W=33, main
inverters W=6 and W=3) put about 30 fF of wiring on every phase node, where
the schematic had carried 4 fF. The free-running ring at ss fell from
432.9 MHz to 271.9 MHz at code 1023 (`signoff sim signoff/ilro8.toml freerun
--corner ss`, 2026-12-21). A ring-core copy run by hand at ss read 463 MHz at
30 uA of bias with the schematic and 279 MHz with the extraction, and
480 MHz with the extraction's capacitors removed, so the capacitance alone
slowed it.

### Cause

Each phase wire runs the length of the row in the bus, crosses the bus in
two straps and two risers, and sits between grounded shields (section 10).
The node had been near 42 fF, so the wiring nearly doubled it.

### Fix

Starve devices at 2.09 times restored f(1023) at ss (437 MHz) but left the
ring near its unstarved limit there: f(1023)/f(0) fell to 1.15 at ss while
tt read 441 to 565 MHz, so no starve ratio served every corner. The main
inverters, the injection pair and its dummies were then doubled (W=12 and
W=6), which keeps the starve in charge of the frequency at ss, and the starve
devices set to 6.5 times the DAC diodes (W=117 and W=58.5). Free-running on
the extracted core, f(0) and f(1023) now read 336.4 and 479.7 MHz at tt,
330.8 and 433.1 MHz at ss and 301.7 and 440.3 MHz at ff (`signoff sim
signoff/ilro8.toml freerun` at each corner, 2026-12-21, read from 100 ns),
against 350.5 and 472.1, 344.4 and 432.9, 334.2 and 434.1 MHz on the
schematic. Read from 200 ns (benches section 10), the CI run of a8a6801
gives 336.4 and 479.6, 330.6 and 432.9, 306.4 and 441.0 MHz.

## 10 Step error of the drawn core

### Failure

The first drawings read step_error_deg of 0.59 at ss (ring bench), above the
0.5 deg of phase_symmetry, although the extracted phase nodes differed by
less than 0.8 fF.

### Cause

Runs of the extracted ring with groups of its capacitors removed (copies of
the ring bench at ss, run by hand) showed two sources of about 0.5 and
0.7 deg each. The resistors lay in one row with the halves of resistor k at
positions k and 15-k, which gives every resistor the same centroid, but the
links that joined the far halves ran from 2.4 to 36 um, and their 1.7 to
8.4 fF loaded the two phases of each resistor unequally. The risers from the
resistor heads to the bus also coupled to their neighbours by about 1.2 fF
each, and the ends of the row left some phase pairs with one neighbour
fewer.

### Fix

Each resistor is now two halves side by side, joined by one short link, and
cell k carries resistor k under its outp side and resistor k+4 mirrored
under its outn side. Every phase then meets the same wiring one cell along,
and each complementary pair shares a centroid. Grounded met4 shields stand
between the risers of two cells and between the two resistors of a cell,
and the bus shields reach vss through straps over columns 0 and 5 of every
cell. The step error at ss fell to 0.18 deg, and with the resized devices of
section 9 it reads 0.27 deg (ring bench at ss, 2026-12-21). A row in which
all eight resistors share one centroid was given up for this: a linear
process gradient now shifts the resistors from cell to cell, which moves a
phase far less than the link loads did.

## 11 The ring at L=3 ran fast, most of all at ff

### Failure

Revision B moved the starve devices and the ring bias diodes of starve_dac
to L=3 at four times their area, for a frequency sigma under 1 %, and halved
the buffer's first stage (3 um2 of gate). With the starve devices still at
6.5 times the diodes the free-running ring read 471 and 640 MHz at tt,
426 and 525 MHz at ss and 508 and 690 MHz at ff (codes 0 and 1023). These
and the other figures of this section up to the drawing come from freerun
on a pre-layout configuration kept outside the project: the schematic core
flattened so that its inner nets carry the drawn core's names, with 37 fF
on each phase node, 13.4 fF on each vtop and 8.1 fF on each vbot, the
wiring of the former drawing. The same configuration on the former core
read within 2 % of its extraction at tt and ss and 10 % fast at ff.

Scaling the starve devices alone did not help. At 0.74 times their width
f(0) at ff_hot_low still read 421 MHz while f(1023) at ss read 437 MHz, a
ratio of 0.96 against the 0.96 that 395 and 412 MHz leave before any
margin for mismatch.

### Cause

At L=1.5 the starve devices carried less than their width ratio to the
diodes, because the diodes sit at a far larger drain voltage and the short
channel's output conductance favoured them. At L=3 the ratio holds, so the
ring carries more current at the same code, most at ff. The sleep switches
(section 12) took a further 6 to 11 % from every corner, most at ss and
code 1023, where the ring has the least headroom.

### Fix

The sleep switches were widened into the starve rows (section 12), which
gave back 8 % of f(1023) at ss against 5 % of f(0) at ff. The DAC's fixed
part was trimmed from 1982 to 1696 LSB, which lowers code 0 by about 3 uA
and widens the span f(1023)/f(0), and later to 1659 LSB at four times its
area (starve_dac design notes, Frequency sigma of revision B). The starve devices were then
set on the extraction to 4.45 times the diodes (W=160.29 and W=80.13 at
L=3, three fingers each). The extraction at 4.6 times read f(0) at
ff_hot_low of 397.0 MHz, 2 MHz over the limit, and 4.45 times centres the
range.

### Results

The free-running frequencies of the extracted core are given below
(`signoff sim bench/crossed/crossed.toml freerun --samples 0` at every
corner and crossing, commit 9c326c9, 2026-12-22, with the DAC as it
stands after the sigma work of the starve_dac design notes, Frequency
sigma of revision B).

| Corner | f(0) (MHz) | f(1023) (MHz) |
|---|---:|---:|
| tt | 330.2 | 478.0 |
| ss | 309.8 | 439.7 |
| ff | 368.2 | 521.4 |
| ss_hot | 330.4 | 463.5 |
| ss_cold_high | 301.7 | 437.2 |
| ff_hot_low | 371.7 | 529.8 |
| ss_rc_low | 329.0 | 456.5 |
| ff_rc_high | 347.0 | 498.9 |

f(0) keeps 23.3 MHz below 395 MHz at ff_hot_low, and f(1023) keeps
25.2 MHz above 412 MHz at ss_cold_high.

## 12 Sleep switches at the starved rails

### Failure

The starve gates of revision B carry about 8 and 16 pF, and the bias
lines were to keep their running voltage through sleep, so the ring's
current had to be cut elsewhere. The first sleep switches (W=24 and W=12,
L=0.15, between each starve drain and its starved rail) cost 11 % of
f(1023) at ss: the same run with switches ten times wider read 511 against
460 MHz.

### Cause

The switch measured 178 ohm (PMOS) and 73 ohm (NMOS) at ss, and it stood
between the starved rail and the starve device's drain, whose capacitance
had decoupled the rail. Each node edge draws its peak current through the
switch, so the rail dipped by far more than the DC drop.

### Fix

Each switch is two more fingers of its starve row at the starve finger's
width (W=106.86 and W=53.42), sharing the starve drain's diffusion, so the
drain node is a few microns of diffusion and the switch is about 40 and
16 ohm at ss. The held bias they were made for was set aside (starve_dac
design notes, Held ring bias through sleep). The switches stay, because
they cut the ring's current at en falling before the lines have reached
their rails, and a later hold of the bias can use them without a redraw.

## 13 The halved buffer stage and the phase figure

### Failure

The buffer's first stage was halved to 3 um2 of gate, for the power row's
stretch limit of 1.8 mW, on an estimate of about 0.56 deg2 for
phase_sigma at ss. The phase bench at ss and 0 C read 1.38, 1.39, 0.94 and
0.61 deg2 on its first four samples, a mean of 1.08 deg2, while the ring
nodes alone read 0.18 to 0.68 deg2.

### Cause

The node slope is set by the frequency and the swing, so a smaller stage
does not steepen it, and the stage's threshold mismatch grows as one over
the root of its area. A buffer delay spread of about 5 ps was read from the
edges of the second sample, where one buffer stood 14 ps from the others.

### Fix

None was kept. A stage of 4.5 um2 and one of 6 um2 were tried, each with
the starve devices rescaled for the range (0.75 and 0.815 times the
first starve ratio) and checked by DRC and LVS, on copies of commit
69c3b5e that were not committed, and the kept stage was run on that commit
itself. The figures come from `signoff sim
signoff/ilro8.toml phase --corner ss --samples 4 --at temp=0` and `power
--corner tt` on each copy, 2026-12-22.

| First stage | Power at tt (mW) | phase_sigma, four samples at ss, 0 C (deg2) | Mean (deg2) |
|---|---:|---|---:|
| 3 um2 (kept) | 1.666 | 1.38, 1.39, 0.94, 0.61 | 1.08 |
| 4.5 um2 | 1.757 | 1.04, 2.09, 0.48, 0.41 | 1.00 |
| 6 um2 | 1.847 | 1.65, 1.39, 1.75, 1.51 | 1.57 |

The larger stages did not lower the figure on these samples, because the
ring nodes alone read more with them (0.79 to 1.62 deg2 at 6 um2). The
3 um2 stage keeps the power well inside the stretch limit, and phase_sigma
inside its limit of 2.25 deg2. The stretch limit of 1.0 deg2 is read over
20 samples in the sign-off run.
