# starve_dac design notes

Seven failures were met on the way to the present DAC. Each is recorded with its cause and its fix, or why it is still open.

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

The binary cells no longer use series stacks. Four source devices (W=2 L=20, the unit device) feed a node ssplit, which is split 128 ways by equal W=1 L=8 devices: 32 for b5, 16 for b4 and so on down to one for b0, 64 that go to sum as part of the fixed current, and one spare that is always dumped. The fixed part xmpi0 is 64 LSB smaller (W=30.73). The split node settles through the gm of the split devices rather than through the channel of a long stack. Because every split drain except the spare sits at sum, the binary share does not move when a carry steers 63 devices to the dump. A first try with 63 used and 65 dumped split devices moved the carry step by 0.17 LSB across the code range, through the different drain voltage of sum and dump. The split devices sit in an own well on ssplit, because with their bulk on vdd at L=8 the body effect pushed the feed devices towards triode and the carry step spread from 1.48 to 1.87 LSB over the corners.

With four feed devices the binary sum averages over four mismatch draws. One feed device split 32 ways, with b5 as a single device, raised the carry-step sigma from 0.257 to 0.28 LSB, and carry_mismatch_step failed at ss (0.306 MHz, sample 12).

The wake tail, read by bench/dac_wake.sp as the peak-to-peak Iout from 1.5 to 2.5 us after en, is below 0.4 nA at every code and corner (see Results after the split). The top bench still reads lock_err_ppm from 2.0 us after inj_en, and it has not been rerun with this DAC.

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

The split node ssplit starts at vss when the supply ramps with en high, and only the 1.3 uA of the four feed devices charges it and the gate and well capacitance of the 128 split devices. Until it has charged, the binary and the split part of the fixed current are short, so the 1 % settling time of power-up with en high grew from 0.45 to 0.61 us to 0.71 to 1.06 us. Wake from sleep is not affected, because ssplit rests at vdd in sleep and falls to its running voltage within the wake.

### Status

Open. A pull-up on ssplit that acts only while it is far below its running voltage would remove it, and has not been tried.

## Results after the split

The figures below come from signoff sim on this version of the DAC, 2026-12-20. Iout and power come from bench/dac_dc.sp without mismatch, the carry rows from the same bench with 20 fixed-seed samples a corner.

| Figure | tt | ss | ff |
|---|---|---|---|
| Iout at code 0 (uA) | 21.071 | 21.197 | 21.189 |
| Iout at code 512 (uA) | 26.324 | 26.479 | 26.433 |
| Iout at code 1023 (uA) | 31.563 | 31.745 | 31.664 |
| Carry step, nominal (LSB) | 1.36 to 1.44 | 1.40 to 1.48 | 1.30 to 1.38 |
| Power at code 512 (uW) | 157.4 | 140.0 | 174.7 |

The carry rows read as follows over 60 samples: carry_mismatch_monotonic 0.053 MHz at worst (ss sample 2) and carry_mismatch_step 0.293 MHz at worst (ss sample 12).

The wake and loop figures below come from bench/dac_wake.sp and bench/dac_loop.sp. Wake times are from the en edge to the last exit from the 1 % band. The tail is the peak-to-peak Iout from 1.5 to 2.5 us after en.

| Figure | tt | ss | ff |
|---|---|---|---|
| Wake to 1 %, codes 448, 475, 512 (us) | 0.32 | 0.37 | 0.30 |
| Wake to 1 %, code 1023 (us) | 0.34 | 0.49 | 0.22 |
| Tail, worst of the four codes (nA) | 0.33 | 0.31 | 0.23 |
| Power-up to 1 % (us) | 0.96 | 1.06 | 0.71 |
| Power-up drift from 1.27 us after en (%) | 0.011 | -0.018 | 0.008 |
| Phase margin (deg) | 58.9 | 65.9 | 51.7 |
| Unity-gain frequency (MHz) | 2.05 | 1.78 | 2.22 |
| Wake step overshoot of vpb (%) | 0.9 | 0.2 | 18.9 |

The overshoot agrees with the margins: 52 deg at ff gives a visible overshoot of vpb, while 59 and 66 deg give almost none.
