# starve_dac design notes

Twelve failures were met on the way to the present DAC. Each is recorded with its cause and its fix.

## Wake time

### Failure

In the first cut every current source took its gate from vpb, about 22,000 um2 of gate (150 pF), and that line was driven only by a diode-connected replica fed with 1.05 uA. In sleep vpb was pulled to vdd, so on wake it had to slew about 1 V down with 1 uA and then settle with a time constant of several microseconds. The macro must run at full swing within 0.5 us of en and be inside its lock range about 1.5 us after en, so the DAC missed by more than an order of magnitude.

### Cause

The gate area came from sources at low overdrive (W=64 L=20 for 64 LSB). At that bias the current mismatch per unit area is poor, so matching was bought with area, and the area ended on the one line that sets the wake time.

### Fix

The sources now run at about 0.3 V of overdrive. Every source except the fixed part is made of one device, W=2 L=20: a unit is two of them in parallel, b5 is one, and b4, b3 and the b2 to b0 group are series stacks, the last split eight ways. The gate line falls to about 12 pF. An NMOS follower, biased at about 17 uA and steered by a replica of four source devices, drives vpb. A left-half-plane zero (res_high_po) in the loop compensation keeps its capacitor small. vpb rests at vss in sleep and the sources are cut at their output and dump ends, so the follower only pulls vpb up. A clamp from vpb to vss, gated by the replica drain, removes the kick that a supply ramp with en high puts on vpb.

### Results

The wake figures below come from bench/dac_wake.sp at code 512 with the ring gate load, measured from the en edge.

| Corner | Case | 1 % (us) | 0.1 % (us) |
|---|---|---|---|
| tt | wake from sleep | 0.32 | 0.82 |
| ss | wake from sleep | 0.37 | 0.77 |
| ff | wake from sleep | 0.36 | 0.86 |
| tt | power-up, en high | 0.48 | 2.04 |
| ss | power-up, en high | 0.70 | 2.31 |
| ff | power-up, en high | 0.42 | 1.84 |

Wake from sleep meets 0.4 us and 1.5 us at every corner. Power-up with en high does not yet. The loop is close to final by about 0.6 us, but Iout then drifts by 0.1 to 0.2 % over a few microseconds while vpb stays within 0.1 mV, so the drift appears to come from inside the source devices rather than from the bias loop. This is still open.

### Cost

The follower bias raises DAC and bias power from 120 uW to 152 uW at code 512 (tt). The carry-step sigma rises from 0.28 LSB to 0.36 LSB, inside the budget, because the carry step is now centred at 1.4 LSB.

## Output current moved with the corner

### Failure

With iref fixed at 10 uA, the LSB read 9.37 nA at ss and 10.71 nA at ff against 10.0 nA at tt. The ring's free-running frequency at a given code then moved by the same 7 %, which left f(1023) at 411.8 MHz at ss, short of 412 MHz.

### Cause

The 1:8 reference mirror was one W=16 L=4 diode against one W=2 L=4 device. The model's narrow-width terms differ between the two widths and move with the corner, so the ratio was 8.6 at ss and 7.6 at ff rather than 8.

### Fix

The diode is now eight copies of the W=2 L=4 mirror device, and the replica devices are the same W=2 L=20 device as the sources, so every current ratio in the DAC is a count of equal devices. With bench/dac_dc.sp, Iout at code 0 is 21.45, 21.43 and 21.71 uA and at code 1023 32.11, 32.08 and 32.41 uA at tt, ss and ff (run by hand on the tt, ss and ff copies of the bench, 1.80, 1.62 and 1.98 V).

## Sources left saturation at full scale at ss

### Failure

Once the corner spread was removed, the carry steps at ss fell from 1.45 LSB at low codes to 0.01 LSB at the last carry.

### Cause

At ss, 0 C and 32 uA the vbn diode (one W=1.5 L=0.5 device) sat near 0.95 V. The output switches and the unit sources share the 0.67 V left below 1.62 V, and the top units left saturation.

### Fix

The vbn diode and its 1:1 mirror are each two W=1.5 L=0.5 halves, which lowers vbn by about 70 mV at ss. The ring's starve NMOS grew with it and is now 5.75 times the pair (W=17.25), a ratio set from the freerun range at tt, ss and ff. The carry steps are now 1.40 to 1.42 LSB at tt, ss and ff.

## Carry steps read wrong in the transient bench

### Failure

The dac bench, which steps the code through the carries in one transient, read carry steps of 0.03 MHz at tt and down to -0.03 MHz at ff, while the DAC alone gives 1.4 LSB (about 0.18 MHz) at every carry.

### Cause

An off source was steered into a dump node held at ground, so each steering switch moved its source's drain by about 1 V. By estimate, the overlap capacitance of the sources then kicks the 12 pF gate line by some tens of microvolts, a few hundredths of a percent of every source current, which the follower loop removes only slowly, so the 63 LSB jump before each carry left a tail in both readings. The kick itself was not simulated apart from the whole bench.

### Fix

The dump now ends in a diode pair like the vbn diode, above the enable switch, so a steered drain moves by a few hundred millivolts only. The bench also holds the code below each carry for 170 ns after its jump. The same change removed the slow tail of power-up with en high (0.1 % in 0.64 us at tt and 0.86 us at ss, against 2.0 and 2.2 us before, bench/dac_wake.sp run by hand).

## Slow wake tail of the binary sources at ss

### Failure

In the top bench at ss (signoff sim, 2026-12-20) the ring locked at code 475, but lock_err_ppm read 48.7 ppm in a window 1.0 us after inj_en. A copy of the top bench run by hand at ss with code 475 and injection off read the free-running frequency falling from 404.1 MHz at 0.9 us to 402.5 MHz at 1.9 us, still moving at the end, while codes 384 and 512 moved by less than 0.3 MHz over the same time. The same copy with injection on read the error over successive four-period windows as 1012, 717, 238, 39, 14 and 11 ppm from 0.81 to 1.92 us, and from 1.4 down to -4.5 ppm after 2.0 us.

### Cause

A copy of bench/dac_wake.sp at ss, 1.62 V and 0 C (run by hand, en at 0.2 us) read Iout at code 475 falling from 26.24 uA at 0.6 us to 26.08 uA at 4.2 us, with a time constant near 0.5 us, while codes 448 and 512 rose by 0.2 to 0.3 % into their final value. The difference is about 16 LSB, carried by the binary bits that code 475 turns on (b4, b3, b1, b0). Those bits are series stacks of W=2 L=20 devices. In sleep vpb rests at vss and both ends of every source are cut, so the inner nodes of the stacks sit at vdd with the channels fully inverted. By estimate (the inner nodes were not probed), on wake each inner node has to fall by 40 to 150 mV, and the only path is the 10 to 160 nA that the stack itself carries, through a node of a few hundred fF of gate. The single-device units and the fixed part have no inner node and settle with the follower loop.

### Fix

The binary cells no longer use series stacks. Four source devices (W=2 L=20, the unit device) feed a node ssplit, which was first split 128 ways by equal W=1 L=8 devices: 32 for b5, 16 for b4 and so on down to one for b0, 64 that go to sum as part of the fixed current, and one spare that is always dumped. The fixed part xmpi0 is 64 LSB smaller (W=30.73). The split node settles through the gm of the split devices rather than through the channel of a long stack. A first try with 63 used and 65 dumped split devices moved the carry step by 0.17 LSB across the code range, through the different drain voltage of sum and dump. The split devices sit in their own well on ssplit, because with their bulk on vdd at L=8 the body effect pushed the feed devices towards triode and the carry step spread from 1.48 to 1.87 LSB over the corners.

With four feed devices the binary sum averages over four mismatch draws. One feed device split 32 ways, with b5 as a single device, raised the carry-step sigma from 0.257 to 0.28 LSB, and carry_mismatch_step failed at ss (0.306 MHz, sample 12).

The 128-way split cured the tail but cost too much simulation time, and it was replaced by the two-level split described under Simulation cost of the 128-way split. The tail of the present DAC is given under Results after the split.

## The dac bench in the CI run

### Failure

In the CI run of commit 1b18aa2 (2026-12-20) the dac bench gave no figure at any corner: signoff stopped each run at its default limit of 30 minutes, and the log showed ngspice warning that every code source had non-increasing PWL time points.

### Cause

The bench simulates 3.75 us, and beside the 40 phase samples on eight cores it needed more than 30 minutes of wall time. Apart from that, tools/dac_codes.py wrote the PWL times with four significant digits, so from 1 us on each 100 ps edge was printed with the same time as its start (1.0001e-06 as 1e-06), and ngspice read the points as not increasing.

### Fix

The bench has a limit of 90 minutes in signoff/ilro8.toml. The generator writes whole picoseconds, and a unit test checks that the time points of every source increase. The figures after the fix are in the README's results table.

## Bias loop margin at ff

### Failure

bench/dac_loop.sp read a phase margin of 38 deg at tt, 48 deg at ss and 29 deg at ff with xccomp at 13 x 13 um and xrzero at l=40 (signoff sim signoff/ilro8.toml dac_loop --corner tt,ss,ff, 2026-12-20). The wake step in the same bench overshot by 20 % at tt and 53 % at ff, and the 1 % wake time at ff was 0.59 us.

### Cause

The unity-gain frequency of the loop (3.3 to 3.6 MHz) sat close to the pole of the follower on the 12 pF source gate line.

### Fix

xccomp is now 16 x 16 um (about 0.5 pF) with xrzero unchanged. The unity-gain frequency falls to 1.8 to 2.2 MHz and the margin is 52 deg or more at every corner. A 19 x 19 um capacitor gave 65 deg or more but slowed the wake to 0.67 us at ss. Raising xrzero to l=80 added margin in the small-signal run but made the large-signal wake overshoot by 40 % or more, because the resistor lets vrep step ahead of the capacitor.

## Drift after power-up

### Failure

With en high through a supply ramp, Iout drifted by 0.1 to 0.2 % over a few microseconds while vpb stayed within 0.1 mV (see Wake time).

### Cause

Probing the old DAC at ss after a wake with code 475 showed the unit and fixed sources rising by 0.08 % from 1.0 us to 4.1 us, while vpb fell by 0.12 mV and the replica drain vrep by 0.8 mV. At 0.3 V of overdrive, 0.12 mV of vpb is 0.08 % of current, so the drift is the slow end of the bias loop settling, not an effect inside the source devices. Its time constant was about 0.45 us, in line with the low phase margin found above. The inner node of the binary stacks added to it at the codes that use them.

### Fix

The compensation above removed most of it. The drift from 1.27 us after en (16 reference cycles, the start of the first SAR window) to the end of the run is given under Results after the split.

## Power-up with en high is slower

### Failure

The split node ssplit starts at vss when the supply ramps with en high, and only the 1.3 uA of the four feed devices charges it and the gate and well capacitance of the split devices. Until it has charged, the binary and the split part of the fixed current are short, so with the 128-way split the 1 % settling time of power-up with en high grew from 0.45 to 0.61 us to 0.71 to 1.06 us. The first two-level split made it worse (1.74 us at ss, signoff sim with a configuration that adds bench/dac_wake.sp, 2026-12-20), because the cascode nodes and sfine are charged only by the coarse devices once ssplit is up. Wake from sleep is not affected, because every split node rests at vdd in sleep and falls to its running voltage within the wake.

### Cause

A probe of that power-up at ss (a copy of the signoff deck run by hand) read ssplit at 1.29 V of its 1.35 V 1.5 us after the ramp, with the cascode nodes of b5 and b3 still near 0.4 V. The coarse devices stay off until ssplit is a threshold above vpb, so the cascode nodes wait for ssplit.

### Fix

An lvt NMOS with drain and gate on vdd (xmnsplitup, W=0.42 L=4) pulls ssplit to about vdd - 0.7 V during the ramp. In operation its gate-source voltage is 0.45 V at ff, where it leaks 0.36 nA at 70 C (0.035 LSB into the binary feed), by an operating point run by hand on a copy of bench/dac_dc.sp. In sleep ssplit is at vdd and the device is off. Power-up to 1 % now takes 0.41 to 0.97 us (see Results after the split). A W=1 L=1 pull-up leaked 0.60 nA at ff with W=16 L=4 coarse devices, so the device was made weaker.

## Simulation cost of the 128-way split

### Failure

The 128-way split grew the DAC from 127 to 240 devices. The dac bench at ss (four 100 ns free-running runs of the whole core) went from 85.6 to 120.6 s of total elapsed time, and every whole-circuit bench paid the same.

### Cause

The cost of ngspice follows the device count, and 128 of the devices were split devices that each carry one LSB.

### Fix

The binary feed is split in two levels of equal devices. ssplit is split 16 ways into coarse units of 8 LSB: eight go to sum, four to b5, two to b4, one to b3 and one into a second node sfine. sfine is split 8 ways into fine units of 1 LSB: four for b2, two for b1, one for b0 and one spare that is always dumped. Each level is a ratio of equal devices, so it holds over corners, and the two levels may use different sizes. Each coarse group drains into a cascode at the current density of the fine split, so every coarse drain sits near sfine. Every split and cascode device sits in a well on its own source. The DAC now has 141 devices.

The split devices are listed in the table below.

| Group | Devices | Size (um) | Source | Drain | Current each |
|---|---|---|---|---|---|
| Feed | xmpfeed0 to xmpfeed3 | W=2 L=20 | vdd | ssplit | 32 LSB |
| Coarse | xmpsplit0 to xmpsplit15 | W=24 L=3 | ssplit | csum (8), cb5 (4), cb4 (2), cb3 (1), sfine (1) | 8 LSB |
| Cascode | xmpcassum, xmpcasb5, xmpcasb4, xmpcasb3 | W=128, 64, 32, 16, L=0.5 | csum, cb5, cb4, cb3 | sum, sb5, sb4, sb3 | 64, 32, 16, 8 LSB |
| Fine | xmpfine0 to xmpfine7 | W=4 L=1 | sfine | sb2 (4), sb1 (2), sb0 (1), dump (1) | 1 LSB |
| Pull-up | xmnsplitup | W=0.42 L=4, nfet lvt | ssplit | vdd | off in operation |

Two sizes were tried before the final one, and both failed. With the coarse devices at W=8 L=8 and no cascodes, xmpsplit15 saw 0.19 V of drain voltage against 0.69 V for the others and carried 4 % less at tt, through the output conductance of the coarse devices, which takes 0.3 LSB from b2 to b0. The cascodes removed that. With cascodes and coarse devices still at W=8 L=8, ssplit ran 82 mV higher than with the W=1 split devices, because of the narrow-width effect, and the feed devices kept only 0.29 V of drain voltage against 0.37 V before. The binary weight came out 1.1 LSB short, the nominal carry step was 2.57 LSB at tt, and carry_mismatch_step read 0.474 MHz at ss (signoff sim signoff/ilro8.toml dac_unit --corner ss, 20 samples, 2026-12-20). The coarse devices now have a W/L of 8 at about the same area (72 um2 against 64 um2). A W=32 L=4 coarse device (128 um2) gave 0.288 MHz at ss but doubled the capacitance on ssplit, which slowed power-up to 1.62 us at ss and raised the tail at code 1023 to 1.13 nA at ff.

The operating points below come from a copy of bench/dac_dc.sp run by hand at code 1023.

| Figure | tt | ss | ff |
|---|---|---|---|
| Feed drain voltage (V) | 0.411 | 0.385 | 0.449 |
| Feed saturation voltage (V) | 0.275 | 0.265 | 0.293 |
| Coarse drain voltage, xmpsplit15 (V) | 0.121 | 0.116 | 0.123 |
| Current of xmpsplit15 over xmpsplit0 | 0.996 | 0.998 | 0.994 |

The coarse drain voltage is about five thermal voltages at 0 C, enough for saturation in weak inversion. It is the difference between the gate-source voltages of the coarse devices and of the fine devices, which run at a quarter of the coarse current density.

The cost was measured by running the dac bench at ss (signoff sim signoff/ilro8.toml dac --corner ss -j 1) on this DAC and on an earlier one at the same time, in three pairs, because the machine was shared and the times moved by 30 % between pairs.

| Pair | This DAC (s) | Other DAC | Other DAC (s) | Ratio |
|---|---|---|---|---|
| 1 | 83.1 | 128-way split | 95.0 | 0.87 |
| 2 | 67.7 | stacked binary cells | 64.0 | 1.06 |
| 3 | 70.4 | 128-way split | 91.9 | 0.77 |

Against the stacked DAC the cost rises by 6 %, within the 10 % allowed. In pairs 2 and 3 the dac bench read its smallest and largest carry step as 0.158 and 0.160 MHz for this DAC, 0.168 and 0.169 MHz for the stacked one and 0.170 and 0.181 MHz for the 128-way split.

## Results after the split

The figures below come from signoff sim on the two-level split, 2026-12-20. Iout, the carry steps without mismatch, power and sleep current come from bench/dac_dc.sp (signoff sim signoff/ilro8.toml dac_unit --corner tt,ss,ff --samples 0), and the carry rows from the same bench with 20 fixed-seed samples a corner.

| Figure | tt | ss | ff |
|---|---|---|---|
| Iout at code 0 (uA) | 21.073 | 21.199 | 21.191 |
| Iout at code 512 (uA) | 26.327 | 26.481 | 26.436 |
| Iout at code 1023 (uA) | 31.567 | 31.749 | 31.667 |
| Carry step, nominal (LSB) | 1.31 to 1.32 | 1.32 to 1.33 | 1.27 to 1.28 |
| Power at code 512 (uW) | 157.4 | 140.0 | 174.7 |
| Sleep current (nA) | 4.27 | 0.12 | 538.6 |

Iout is within 0.02 % of the 128-way split at every code and corner. The sleep current is the same as before the change (538.5 nA at ff). The carry step moves by less than 0.01 LSB across the carries, against 0.08 LSB with the 128-way split, most likely because the cascodes hold every coarse drain still when sum moves with the code.

The carry rows read as follows over 60 samples: carry_mismatch_monotonic 0.040 MHz at worst (ss sample 19) and carry_mismatch_step 0.295 MHz at worst (ss sample 15). The worst figures are 0.043 and 0.288 MHz at tt and 0.045 and 0.277 MHz at ff.

The wake and loop figures below come from bench/dac_wake.sp (signoff sim with a configuration that includes signoff/ilro8.toml and adds the bench, --corner tt,ss,ff) and bench/dac_loop.sp (signoff sim signoff/ilro8.toml dac_loop --corner tt,ss,ff). Wake times are from the en edge to the last exit from the 1 % band. The tail is the peak-to-peak Iout from 1.5 to 2.5 us after en.

| Figure | tt | ss | ff |
|---|---|---|---|
| Wake to 1 %, codes 448, 475, 512 (us) | 0.31 to 0.32 | 0.36 to 0.37 | 0.25 to 0.28 |
| Wake to 1 %, code 1023 (us) | 0.34 | 0.45 | 0.25 |
| Tail, code 448 (nA) | 0.19 | 0.19 | 0.21 |
| Tail, code 475 (nA) | 0.26 | 0.20 | 0.20 |
| Tail, code 512 (nA) | 0.20 | 0.17 | 0.21 |
| Tail, code 1023 (nA) | 0.39 | 0.28 | 0.05 |
| Power-up to 1 % (us) | 0.55 | 0.97 | 0.41 |
| Power-up to 0.1 % (us) | 0.93 | 1.15 | 0.73 |
| Power-up drift from 1.27 us after en (%) | -0.046 | -0.022 | -0.013 |
| Phase margin (deg) | 58.9 | 66.0 | 51.7 |
| Unity-gain frequency (MHz) | 2.05 | 1.78 | 2.23 |
| Wake step overshoot of vpb (%) | 2.6 | 0.1 | 12.8 |

The overshoot agrees with the margins: 52 deg at ff gives a visible overshoot of vpb, while 59 and 66 deg give almost none. The top bench has not been rerun with this DAC.

## Frequency sigma on the extracted core

### Failure

In the CI run of a8a6801 (2026-12-21) range_high_sigma read 1.20 % at ff and range_low_sigma 1.44 % at tt, against a limit of 1 % (0.85 and 0.88 % on the schematic core). One sample sets most of it: sample 6 ran 10.7 MHz below the mean of the eight at tt and code 0 (326.0 MHz), and 10.4 MHz below at ff and code 1023.

### Cause

The CI decks of range_low (tt, ss) and range_high (ss, ff) were rerun by hand as operating points, once with every draw and once for each group of DAC devices with its draw removed, reading vbn and vbp. A group's draw is removed by giving its devices mult=1e12, which in the kit's models divides only the mismatch term, so every other device keeps its own draw. A fit of the sampled frequency as linear in vbn and vbp leaves 0.13 to 0.55 MHz rms, so the ring's own mismatch adds little. The share of each group, as sigma over mean of its part of the frequency over the eight samples, is given in the table below.

| Group | range_low tt | range_low ss | range_high ss | range_high ff |
|---|---|---|---|---|
| vbn diode pair (xmndiode0, xmndiode1) | 1.18 | 0.95 | 0.68 | 0.96 |
| vbn-to-vbp mirror (xmnmirror0, xmnmirror1) | 1.17 | 0.62 | 0.41 | 0.44 |
| vbp diode (xmpdiode) | 0.55 | 0.29 | 0.20 | 0.21 |
| Reference mirror (xmnref0 to xmnref7, xmnrep) | 0.56 | 0.46 | 0.38 | 0.52 |
| Replica (xmprep0 to xmprep3) | 0.36 | 0.29 | 0.24 | 0.35 |
| Fixed part (xmpi0) | 0.34 | 0.27 | 0.15 | 0.22 |
| Follower, sources, split and switches | 0.01 | 0.01 | 0.03 | 0.04 |
| Whole, sampled (%) | 1.44 | 1.13 | 0.85 | 1.20 |

The ring's bias mirrors set the sigma. In sample 6 at tt the vbn diode pair takes 4.1 MHz, the mirror 2.7 MHz and the reference mirror 2.4 MHz. With the draws of the reference mirror, replica and fixed part all removed, the same eight samples would still read 1.39 % at tt and 0.97 % at ff, so no change to the DAC's current path alone can meet range_low_sigma. Halving the draws of the diode pair and the mirror would give 0.99 % at tt and 0.85 % at ff. The rise from the schematic core was not traced. ngspice takes the draws in netlist order, and the drawn core has other devices than the schematic, so the same seeds give other draws.

### Attempts

Both attempts keep every earlier device where it was and add the new devices at the end of the subcircuit, so the other devices keep their draws and the sample figures compare device for device. The figures come from signoff sim signoff/ilro8.toml with 8 samples for the range benches and 20 for dac_unit, 2026-12-21, and the wake from bench/dac_wake.sp through a configuration that includes signoff/ilro8.toml and adds the bench.

| Figure | Before | Attempt 1 | Attempt 2 |
|---|---|---|---|
| range_high_sigma, ss / ff (%) | 0.85 / 1.20 | 0.73 / 1.15 | not run |
| range_low_sigma, tt / ss (%) | 1.44 / 1.13 | 1.30 / 1.03 | not run |
| range_high_mismatch, worst (MHz) | 422.3 (ss) | 424.1 (ss) | not run |
| range_low_mismatch, worst (MHz) | 351.3 (tt) | 349.0 (tt) | not run |
| Iout sigma at code 0, 20 samples, tt (%) | 0.76 | 0.56 | not run |
| Iout at code 0, no mismatch, tt / ss / ff (uA) | 21.08 / 21.21 / 21.20 | not run | 19.94 / 20.24 / 19.78 |
| Wake to 1 %, ss, codes 448 to 512 (us) | 0.39 to 0.40 | 0.72 to 0.73 | 0.44 to 0.45 |
| Wake to 1 %, ss, code 1023 (us) | 0.36 | 0.74 | 0.46 |
| Power-up to 1 %, ss (us) | 0.83 | 0.99 | 0.98 |
| Phase margin, ff (deg) | 51.7 | 51.9 | not run |
| startup, startup_mismatch, ss (us) | 0.292, 0.295 | 0.303, 0.308 | not run |

Attempt 1 made each of the nine reference devices a stack of two W=4 L=16 devices, W/L of 1/8 at four times the area, since the kit's models end at L=20. The DAC current sigma fell as expected, but the gate area on iref grew from 288 to 1152 um2, and iref charges it from vss with 10 uA at every wake, so the wake from sleep doubled. It was withdrawn.

Attempt 2 grew only the output side, as four W=2 L=16 devices, two in parallel over two in parallel, adding 96 um2 on iref. The stack does not act as one W/L=1/8 device: the upper pair sits above the lower one with its body on vss and carries 5.4 % less at tt, 4.6 % at ss and 6.7 % at ff, and the wake still slowed by 0.05 to 0.1 us. It was withdrawn without the range runs.

Attempt 3 gave the vbn diode pair, the vbn-to-vbp mirror and the vbp diode four times their area at the same W/L (W=9 L=3 for each NMOS half, W=36 L=3 for the vbp diode). The sigma fell as the table of shares predicts, to 0.96 % at tt (range_low, 8 samples) and 0.63 % at ff (range_high, 8 samples), and both 3-sigma rows held. But the ring's starve devices stay at L=1.5, and the mirror ratio between L=3 and L=1.5 devices is not their W ratio. The free-running frequency moved by a different amount at each corner, listed below, and f(1023) at ss fell to 381.7 MHz, below the range row's 412 MHz. It was withdrawn. The runs were `signoff sim signoff/ilro8.toml freerun --corner tt,ss,ff`, `range_low --corner tt --samples 8` and `range_high --corner ff --samples 8`, 2026-12-21, 1,975 CPU seconds in all.

| Corner | f(0) before (MHz) | f(0), attempt 3 (MHz) | f(1023) before (MHz) | f(1023), attempt 3 (MHz) |
|---|---:|---:|---:|---:|
| tt | 336.4 | 282.4 | 479.6 | 416.3 |
| ss | 330.6 | 274.2 | 432.9 | 381.7 |
| ff | 306.4 | 332.0 | 441.0 | 436.5 |

### State

The DAC is unchanged after three attempts. Both rows stay open with their figures. Attempt 3 shows that four times the area in the vbn diode pair and the mirror would meet them, but only at L=1.5, the starve devices' length. At L=1.5 that area means four times the width, so either the ring's starve devices must grow four times as well, which the drawn core cannot hold, or the DAC's whole output current must grow four times at the same ratio, with four times the gate load on vpb and a slower wake. Neither fits this revision.

Revision B took the first way, with the ring's starve devices and the bias diodes at one length (L=3), and met both rows (Frequency sigma of revision B).

## Carry step with the extracted ring's gain

### Failure

carry_mismatch_step read 0.356 MHz at ss, sample 15, in the CI run of a8a6801 (2026-12-21), against 0.3 MHz. The same DAC read 0.297 MHz on the schematic core, when the bench scaled its steps by 12.5 MHz per uA rather than 15.

### Cause

The CI deck of that sample was rerun by hand with one group's draw removed at a time, as above. Its carry steps run from 1.36 to 2.30 LSB against 1.33 LSB without mismatch. With the thermometer draws removed every step reads 1.94 LSB, so 0.6 LSB is common to all carries: 0.30 LSB from the four binary feed devices and 0.27 LSB from the coarse split. The last 0.36 LSB comes from the unit of carry 14. The smallest step of all 60 samples is 0.32 LSB (ss, sample 19), so the spread, not its centre, must shrink. Halving it needs four times the area in the units, the feed devices and the coarse split at the same W/L, all with gates on vpb. The unit and feed devices are already at the kit's longest L, so that area needs series stacks, which left slow inner nodes before (see Slow wake tail of the binary sources at ss).

### State

Three attempts were made and withdrawn (see Attempts on the carry step). The row stays open.

## Attempts on the carry step

Each attempt changed only the DAC and kept every earlier device at its place in the netlist, with any new device at the end of the subcircuit. The carry figures come from signoff sim signoff/ilro8.toml dac_unit --corner tt,ss,ff --samples 20, the wake from bench/dac_wake.sp through a configuration that includes signoff/ilro8.toml and adds the bench (--corner ss), and the margin from signoff sim signoff/ilro8.toml dac_loop --corner ff, all on 2026-12-21. The nominal currents and steps come from dac_unit with --samples 0. The unchanged DAC was run the same day for comparison (dac_unit --corner ss --samples 20, dac_wake --corner ss, dac_loop --corner ff). In every attempt the sample with the largest step and the carry that sets it stayed as before, so the earlier draws held.

### Attempt 1, stacked sources

Every half unit, feed device and replica device became a series stack of two W=4 L=20 devices, four times the area at the same W/L, with the bodies on vdd. The existing line kept the lower device and the upper one was added at the end. The replica was stacked with the sources so that the unit and feed currents still follow it. Against the stacked replica the fixed part gave 1.2 times its current (Iout at code 0 read 25.32 uA at tt), so xmpi0 was trimmed from W=30.73 to W=25.44, which brought code 0 to 21.13, 21.04 and 21.41 uA at tt, ss and ff.

The carry rows were met. The wake and the bias loop were not. At every code the output current 1.27 us after en was 1.6 to 1.8 times its final value, and the 1 % wake time rose from 0.36 to 0.40 us to 2.54 us. The inner nodes of the stacks rest at vdd in sleep and discharge only through the stacks, and the four inner nodes of the replica add a slow pole inside the bias loop, which left no phase margin at ff. The attempt was withdrawn.

### Attempt 2, larger feed and coarse split

Only the common part was changed, with the units as before. Each feed device became two series pairs of W=2 L=20 in parallel, the lower device of each pair in a well on its own source to avoid body effect (16 feed devices, four times the area at the same W/L). The coarse split devices went from W=24 L=3 to W=48 L=6 (288 um2, W/L of 8).

The sample-to-sample sigma of the mean carry step at ss fell from 0.29 to 0.17 LSB, as intended. The binary weight, however, came out 3.4 LSB heavy (nominal carry step -2.05 LSB at ss, -2.11 at tt, -2.25 at ff), and a run at ss with the feed pairs alone and the coarse split unchanged read -2.07 LSB, so the feed pairs carry about 5 % more than four single devices. Every step was negative. The coarse devices put four times the gate capacitance on ssplit, which slowed the wake to 0.61 to 0.98 us to 1 %, left a tail of 26 to 73 nA, and slowed power-up with en high to 3.58 us. The attempt was withdrawn without a trim of the feed, because the wake alone rules it out.

### Attempt 3, nominal step moved

The unit devices went from W=2 to W=1.99 (L=20), the smallest step on the layout grid, to move the nominal step towards the middle of the window (0 to about 1.94 LSB at ss). The nominal step fell by 0.24 LSB to 1.09, 1.10 and 1.05 LSB at tt, ss and ff, and Iout at code 1023 by 0.1 %. The wake and the margin were unchanged. The steps of the unchanged DAC at ss, which holds the extremes of all 60 samples, run from 1.01 LSB below to 0.97 LSB above the nominal step, a spread of 1.98 LSB against a window of 1.94 LSB, so no shift alone can meet both rows. The largest step fell to 0.318 MHz, still over the limit, while the smallest came down to 0.013 MHz. A larger shift of 0.36 LSB would bring ss sample 15 to the limit and take ss sample 19 below zero. The attempt was withdrawn.

### Figures

The figures of the three attempts and of the unchanged DAC are listed in the table below. Wake times are from the en edge to the last exit from the band, at ss.

| Figure | Unchanged | Attempt 1 | Attempt 2 | Attempt 3 |
|---|---|---|---|---|
| Nominal carry step, ss (LSB) | 1.33 (Results after the split) | 1.14 | -2.05 | 1.10 |
| carry_mismatch_step, worst (MHz) | 0.356 (ss, 15) | 0.266 (ss, 17) | -0.196 (ss, 2), no positive step | 0.318 (ss, 15) |
| carry_mismatch_monotonic, worst (MHz) | 0.050 (ss, 19) | 0.072 (ss, 20) | -0.488 (ff, 19) | 0.013 (ss, 19) |
| Wake to 1 %, codes 448 to 512 (us) | 0.39 to 0.40 | 2.54 | 0.61 to 0.86 | 0.39 to 0.40 |
| Wake to 1 %, code 1023 (us) | 0.36 | 2.54 | 0.98 | 0.36 |
| Tail, codes 448 to 1023 (nA) | 0.03 to 0.05 | 21,000 to 22,000 (not settled) | 26 to 73 | 0.03 to 0.05 |
| Power-up to 1 % (us) | 0.83 | 4.12 | 3.58 | 0.83 |
| Phase margin, ff (deg) | 51.7 | -2.1 | 51.5 | 51.7 |
| Wake step overshoot of vpb, ff (%) | 26.4 | 117 | 34.4 | 26.6 |
| Kept | | no | no | no |

The CPU time of the runs (total elapsed time in each run.log, summed over corners and samples) is listed in the table below. No attempt met both carry rows with the wake and the margin no worse, so the dac, freerun and startup benches were not run.

| Run | Unchanged (s) | Attempt 1 (s) | Attempt 2 (s) | Attempt 3 (s) |
|---|---|---|---|---|
| dac_unit, --samples 0, tt, ss, ff | | 24.4 (two trims) | 17.1 (with the feed-only run at ss) | 11.8 |
| dac_unit, --samples 20, tt, ss, ff | 105.7 (ss only) | 259.6 | 207.3 | 197.4 |
| dac_wake, ss | 53.3 | 66.5 | 66.3 | 62.6 |
| dac_loop, ff | 3.9 | 5.3 | 4.6 | 4.7 |

### State

The DAC is unchanged. Attempt 1 shows that four times the source area is enough for the carry rows (0.266 MHz at ss), but a stack on the source gate line costs a slow wake and the bias loop's margin, and more area on ssplit costs the wake as well. A way out would need area on the sources without inner nodes that rest at vdd, for example stacks whose inner nodes are held near their running voltage in sleep, and a replica that stays a single device in the loop.

## Decks run by hand read other samples

### Failure

A copy of the CI deck of range_low, sample 6 at tt, run by hand with ngspice -b read 335.8 MHz, while the CI run of the same deck and seed read 326.0 MHz.

### Cause

signoff runs ngspice in its hsa compatibility mode, and the draws differ without it.

### Fix

Every deck run by hand for the work above had a .spiceinit with set ngbehavior=hsa beside it. The same copy then read 326.037 MHz, as in CI.

## Reference mirror kept biased in sleep

### Failure

The reference mirror's share of the frequency sigma (0.56 % at tt) could
not come down by area, because four times its gate doubled the wake from
sleep (attempt 1 under Frequency sigma on the extracted core): iref was
shunted to vss in sleep and had to recharge 1150 um2 of gate at every wake.

### Cause

The shunt discharged a gate whose voltage nothing else needed to move.

### Fix

xmnref0 to xmnref7 and xmnrep are each a stack of two W=4 L=16, diode and
output alike, so the 1:8 ratio is kept at four times the area. xmnrefoff is
gone, and iref flows through the reference diode in sleep as it flowed
through the shunt before, so the gate is never recharged. The replica,
follower and vpb still draw nothing in sleep, since vrep and vpb are pulled
to vss and the replica head is off. Iout moved by at most 0.21 % (ff) and
the bias loop's margin at ff read 51.9 deg against 51.7 deg (`signoff sim
signoff/ilro8.toml dac_unit dac_loop --samples 0 --corner tt,ss,ff` before
and after, 2026-12-22).

| Figure | tt | ss | ff |
|---|---|---|---|
| Iout at code 0, before and after (uA) | 21.083, 21.059 | 21.211, 21.210 | 21.200, 21.156 |
| Iout at code 1023, before and after (uA) | 31.580, 31.546 | 31.767, 31.765 | 31.677, 31.614 |
| Sleep current of the DAC supply (nA) | 4.30 | 0.13 | 538.7 |

## Held ring bias through sleep

### Failure

With the starve devices and bias diodes at L=3 (Ring core design notes,
section 11) the ring lines carry about 8 pF (vbn) and 16 pF (vbp) of
gate. A held bias was tried so that a wake would not have to bring them
back from their rails. The lines were cut from the diodes in sleep by a
pass pair each (W=2 L=0.5, NMOS and PMOS), the ring's current was cut by
the cells' sleep switches, and a timer held the pairs open for about 0.4 us
after en, because the sources overshoot to about ten times their current
for some 100 ns at wake while vpb rises from vss. Joined at en, that
overshoot had pushed vbn up by 155 mV and vbp down by 240 mV at tt.

In the DAC alone the held lines worked: their error between en and inj_en
stayed under 0.4 mV at every corner, and they drooped by 0.27 mV per ms at
ff and 70 C, through the pass pair's leakage into the diode side. With the
ring, on a pre-layout configuration at ss and the first starve ratio of
6.5, three benches failed. The lock bench did not settle in any of its four
runs, and its trim found code 222 against 334 without the hold, about
9 MHz more at the same code. The top bench read no value, because lo0 ran
at 389 MHz and unlocked when its read began. The wake case of the startup
bench, which starts from the operating point with en low, did not
oscillate within 0.6 us.

### Cause

The wake case starts with the lines where leakage leaves them (0.80 and
0.81 V at ss), and the timer then keeps the DAC away from them for 0.4 us,
as it would after a first en or a very long sleep. The frequency shift of
the lock and top benches was not traced. The likely cause is the pass
pair's resistance between a line and its diode: the running ring couples
its rail ripple onto the lines through the starve devices' gate, which is
in triode on the PMOS side, and a nonlinear series resistance turns that
ripple into a DC offset of the line.

### Fix

The hold was set aside, and the lines rest at their rails in sleep as
before. The rows were run at ss on the new sizes without it, on the same
pre-layout configuration with the starve ratio of 4.6 (`signoff sim
build/pre/ilro8_pre.toml startup|lock|top --corner ss`, a configuration
kept outside the project, 2026-12-22).

| Figure at ss | Without hold | Limit |
|---|---|---|
| startup, worst of latched, all equal, power-up and wake (us) | 0.475 (power-up) | 0.5 |
| startup, wake from sleep (us) | 0.088 | 0.5 |
| startup_mismatch, worst of 5 samples (us) | 0.480 (power-up) | 0.5 |
| lock, slowest of four runs (us) | 0.596 | 2.0 |
| top, lock_err_ppm | 0.93 | 20 |
| top, phase_drift_deg | 1.06 | 2.0 |

The wake is fast, because the DAC's overshoot charges the lines. Power-up
with en high is the slowest case, since the supply ramp drags vbp up with
it. The figures on the extracted core are in the README's results.

## Frequency sigma of revision B

### Failure

range_high_sigma and range_low_sigma read 1.17 % at ff and 1.42 % at tt on
the extracted core (CI run of 2fc623d), against 1 %, and three attempts on
the DAC alone had been withdrawn (Frequency sigma on the extracted core).

### Cause

The vbn diode pair and the vbn-to-vbp mirror set most of the sigma, then
the vbp diode, the fixed part, the replica and the reference mirror. Area
at the diodes' length of 1.5 um would have needed the ring's starve devices
four times wider, and area at another length moved the mirror ratio
differently at each corner.

### Fix

The ring's starve devices and the ring bias diodes share one length, L=3,
and the diodes have four times their former area at the same W/L (Ring
core design notes, section 11). The reference mirror has four times its
area and stays biased in sleep (Reference mirror kept biased in sleep).
The first sign-off seed then met both rows, but a further seed set read
1.25 % at ff and code 0, the corner where code 0 is now highest, so two more
steps followed. The vbn-to-vbp mirror runs at twice the DAC current into a
vbp diode of twice the area, for about 50 uW, and the fixed part has four
times its area (W=53.85 L=8, 1659 LSB), which also moves code 0 lower at ff
than at tt. Its margin at ff fell from 51.9 to 49.6 deg (dac_loop at tt, ss
and ff, 2026-12-22).

The sizing was first estimated by operating points of the DAC with the
four cells' starve devices held at their running drain voltages, over 40
to 60 seeds, reading the sigma of the mean of the NMOS and PMOS starve
currents. On the former core that estimate read 1.37 % at tt and code 0,
against 1.44 % sampled. Its figures at code 0 are given below.

| Step | tt (%) | ff (%) |
|---|---:|---:|
| Former DAC and core | 1.37 | 1.28 |
| Diodes and starve devices at L=3, four times the area | 0.89 | 0.82 |
| Mirror at twice the current | 0.81 | 0.75 |
| Fixed part at four times the area | 0.71 | 0.66 |

### Results

The rows were read on the extracted core with the sign-off seed and with
two further seed sets (`signoff sim signoff/ilro8.toml range_low range_high
--seed N`, 8 samples a corner, 2026-12-22). The rows' corners follow the
range on the L=3 ring: code 0 at ff and tt, code 1023 at ss and tt. The
figures are sigma over mean in %, and after each step the draws of every
device change, because ngspice takes them in netlist order.

| Step, seed | f(0), ff | f(0), tt | f(1023), ss | f(1023), tt |
|---|---:|---:|---:|---:|
| L=3, seed 2 | 0.84 | 0.51 | 0.50 | 0.50 |
| L=3, seed 3 | 1.25 | 0.94 | 0.71 | 0.81 |
| Mirror at twice the current, seed 2 | 0.60 | 0.49 | 0.54 | 0.55 |
| Mirror at twice the current, seed 3 | 0.93 | 0.88 | 0.67 | 0.74 |
| Fixed part at four times the area, seed 2 | 0.53 | 0.39 | 0.52 | 0.51 |
| Fixed part at four times the area, seed 3 | 0.92 | 0.89 | 0.69 | 0.77 |

With the final DAC, f(0) plus 3 sigma reads at most 378.7 MHz at ff and
f(1023) less 3 sigma at least 431.7 MHz at ss over these seeds. The sign-off
seed's figures are in the README's results.
