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
