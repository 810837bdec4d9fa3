# Real-number model design notes

## 1 Equations

model/ilro8_model.sv stands for the analog macro in Icarus. The DAC's output
current is the sum of its fixed part and of every unit and bit that is on,

    I(code) = i0 + sum of wt[j] over dac_t[j] + sum of wb[k] over dac_b[k]

and the free-running frequency follows the ring's gain, with the supply and
the temperature taken at a fixed code,

    f = g0 + g1 I + g2 I^2 + sv (vdda - vdda_fit) + st (temp - temp_fit).

The ring's phase theta is counted in cycles. At each reference edge with
en and inj_en high, the injection pulls theta towards the nearest whole
cycle by

    d theta = -(lock / f_ref) sin(2 pi phi),

where phi is theta's distance from that cycle and lock is the narrower edge
of the lock range. This is the Adler equation taken once per reference
period: a ring exactly lock off is just held, and the phase settles with
the same correction per injection that the lock range bench reads from the
edges. div toggles each time theta passes a multiple of 16, so a window of
4035 reference periods counts f times the window over 32 edges, as the
prescaler does. The step from phase k to k+1 is 45 deg plus offset[k].

## 2 Fit

The model bench (model/model_bench.py, the command bench "model") fits
every parameter at the corner it runs at, from transistor runs made in the
same bench:

| Parameter | Runs | How |
|---|---|---|
| i0, wb[k], wt[j] | starve_dac alone with its starve-gate load, DC at codes 1, 2, 3, 4, 8, 16, 32 and 64k+1 | solved exactly: i0 from codes 1, 2 and 3, each binary bit from its own code, each thermometer unit from two adjacent levels |
| g0, g1, g2 | lo_core free-running at codes 16, 400, 656 and 1008, 20 lo0 cycles from 140 ns, its starved rails started at their running level (bench design notes, section 15) | least squares against the model's own DAC current |
| sv | code 400 with every supply 20 mV up | difference |
| st | code 400 at 10 C more | difference |
| offset[k] | code 400, free-running, mean of ten crossings of each lo[k] | step less 45 deg |
| lock | not rerun | 1.88 MHz, the narrower edge of the lock range bench at ss (CI run of d4e387c) |

Codes 0, 512 and 1023 are never used by the fit. The bench runs the
macro at those codes as well, and the row model_agree compares the model
with them. The DAC-only bench, model_dac, repeats the DC fit alone and
steps the model through all 1024 codes for the row model_monotonic.

## 3 What the model leaves out

The bias settles at once after en or a code change, so the DAC's wake and
the ring's start-up are not in it (the startup and top benches cover
them). The lock range is the same at every corner and every offset, so
lock is judged against the narrowest edge. The phase offsets are those of
a free-running ring without mismatch. Noise is not modelled.

## 4 Failures met

| Failure | Cause | Fix |
|---|---|---|
| The warmer ring run read the same frequency as the nominal one | signoff's corner header sets .temp, which overrides any later temperature, including an option set in the control block | the bench writes a copy of the header without .temp, and the deck sets its temperature through a parameter, tsim, which the run steps with alterparam |
| The supply-shifted run's nominal supply moved with it | a .csparam is evaluated again at each reset, so vfit followed the altered vdd | the deck copies vfit and tfit to vectors before the first run |
| Code 0 had fewer than 21 edges at tt by 260 ns | 20 cycles of a 336 MHz ring from 200 ns need 60 ns | every run went to 275 ns, enough for 306 MHz; since the rails start at their running level it reads from 140 ns and goes to 215 ns |
