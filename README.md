# ilro8

ilro8 is an eight-phase local-oscillator hard macro for a 401 to 406 MHz
(MICS) implant transmitter on SKY130. A four-stage pseudo-differential ring of
current-starved delay cells is locked to the 32nd sub-harmonic of a 12.61 MHz
reference, so it runs at 403.52 MHz and gives eight phases 45 degrees apart.
Each phase node is tied to its two neighbours through a res_high_po resistor
of about 9 kOhm, which averages the stage delays and filters mismatch. A
10-bit segmented current-steering DAC sets the starve current, inverter phase
buffers drive a 40 fF power-amplifier slice each, and a divide-by-32
prescaler feeds the calibration logic lo_ctrl, which finds the code whose
free-running frequency is nearest 403.52 MHz.

```
                      en                     inj_en
 iref ──► starve_dac ──vbp/vbn──┐              │
            ▲ dac_t[14:0]       ▼              ▼
            │ dac_b[5:0]  ┌───────────┐   ┌─────────────┐
            │             │ ring_core │◄──┤pulse_slimmer├◄── ref 12.61 MHz
            │             │ 4 cells + │inj└─────────────┘
            │             │ phase_net │
            │             └─────┬─────┘ ph[7:0]
            │                   ▼
            │             phase_buffer x8 ──► lo[7:0] ──► PA slices (40 fF)
            │                   │ tap of lo[0]'s buffer
            │                   ▼
            │             prescaler /32 (2 TSPC + 3 static)
            │                   │ div 12.6 MHz
            └──── lo_ctrl ◄─────┘   (SAR, window timer, edge counter,
                                     thermometer decoder, clocked by ref)
```

## 1 Results

The figures below come from the schematic (every block as transistors, kit
cells for the logic interface, estimated wire loads), from one `.ci/run` on a
clean clone of commit 1b18aa2, 2026-12-20, unless the row names another run.
That run ended SIGNOFF FAIL: at every corner the dac bench ran past signoff's
default limit of 30 minutes beside the 40 phase samples, so monotonic and
carry_step gave no value. The bench now has 90 minutes, and those two rows
come from `signoff sim signoff/ilro8.toml dac --corner tt,ss,ff` on commit
79a700f, 2026-12-20, 27 to 30 minutes a corner. The whole CI has not been
run again since, so no clean-clone run has yet ended in SIGNOFF OPEN. Worst
values are over the corners tt (1.80 V, 27 C), ss (1.62 V, 0 C) and ff
(1.98 V, 70 C).

| Row | Limit | Worst figure | Corner | State |
|---|---|---|---|---|
| phase_sigma | at most 2.25 deg2, mean of 20 samples | 0.569 deg2 (worst sample 1.20) | ss, 0 C | met |
| phase_sigma_stretch | at most 1.0 deg2 | 0.569 deg2 | ss, 0 C | met (stretch) |
| range_low | f(0) at most 395 MHz | 359.2 MHz | ff | met |
| range_high | f(1023) at least 412 MHz | 453.8 MHz | ss | met |
| monotonic | smallest carry step at least 0 | 0.073 MHz | ss (dac run of 79a700f) | met |
| carry_step | largest carry step at most 0.3 MHz | 0.189 MHz | ff (dac run of 79a700f) | met |
| lock_settle | at most 2.0 us | 0.518 us | tt | met |
| startup | at most 0.5 us | 0.183 us | ss | met |
| function_tt | lock error at most 20 ppm | 1.78 ppm | tt | met |
| function | lock error at most 20 ppm, every corner | 7.68 ppm | ss | met |
| power | at most 3.0 mW | 1.776 mW | tt | met |
| power_stretch | at most 1.8 mW | 1.776 mW | tt | met (stretch) |
| prescaler_ratio | 31.75 to 32.25 lo[0] cycles a div period | 31.993 to 32.003 | ff | met |
| prescaler_margin | divides by 32 from 230 to 800 MHz, both start states | div_ok = 1 | tt, ss, ff | met |
| carry_mismatch_monotonic | at least 0 MHz, 20 samples | 0.052 MHz | ss | met |
| carry_mismatch_step | at most 0.3 MHz, 20 samples | 0.281 MHz | ss | met |
| model_agree, cal_error, cal_time | model bench | not built | | open, listed |
| logic_bench, logic_reset | logic bench | not built | | open, listed |
| flow_slack, flow_clean | OpenROAD flow | not built | | open, listed |

The planted fault tests/faults/prescaler_extra_stage.patch (a divider with one
stage too many) was caught by signoff's faults check in the same run. The open
items, with their reasons, are in `signoff/pending`, which `make test` prints.
The CPU time of every run is in doc/cpu_time.md (`make cpu-record` on the logs
of that run): 12.05 CPU hours for the finished runs (the three dac runs
stopped at 30 minutes are not in it), 2 h 13 min on 8 cores,
far over the 30-minute aim. The 40 phase samples take 59 % of it, the
whole-circuit bench 19 % and the lock bench 13 %.

## 2 Use

Two commands are needed. The first runs the whole-circuit bench at the
typical corner, the second runs every test as CI does.

```
make top
make test
```

The project needs the `signoff` command of this machine as its sign-off
tool, ngspice 45 with XSPICE d_cosim, Verilator (lo_ctrl in the
whole-circuit bench), Icarus Verilog, and the sky130A PDK under `$PDK_ROOT`.
`make test` builds lo_ctrl for d_cosim, runs the unit tests of the record
generators and the known-answer tests of the bench measures (phase steps,
carry steps, settling, trim and lock error), prints the open items, and then
runs `signoff run` on every configuration in `signoff/`. The last line of signoff
is its verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means
that everything that failed is on the list of open items in
`signoff/pending`, and the work is not signed off.

`make sweep` records ring frequency and swing against starve current, with
and without the phase network, at tt and ff (doc/starve_sweep.md).
`make crossed` runs each block's shortest bench once at five crossings of
the supply, temperature, process and passive ranges, outside CI
(doc/crossed_corners.md). `make cpu-record` writes the CPU time of the last
sign-off run, with the record of the benches changed for speed
(doc/cpu_time.md).

## 3 Ports

The analog macro has the ports below. Digital inputs come from kit standard
cells on vddd.

| Port | Direction | Description |
|---|---|---|
| vdda | supply | Ring, network and DAC, 1.62 to 1.98 V |
| vddb | supply | Phase buffers |
| vddd | supply | Slimmer and prescaler |
| vss | ground | Common ground |
| iref | input | Reference current, 10 uA into the macro |
| ref | input | 12.61 MHz reference clock |
| en | input | Ring and DAC enable, low in sleep |
| inj_en | input | Injection enable, low during calibration |
| dac_t[14:0] | input | Thermometer MSBs from lo_ctrl |
| dac_b[5:0] | input | Binary LSBs from lo_ctrl |
| lo[7:0] | output | Buffered phases, lo[k] at k x 45 deg |
| div | output | Prescaler output to lo_ctrl |

lo_ctrl has the ports below. Tracking on wake is needed whenever vdda or the
temperature may have moved since calibration by more than the drift that a
held code tolerates (see the datasheet, not built yet). ready tells the
transmitter that the LO is locked.

| Port | Direction | Description |
|---|---|---|
| ref | input | 12.61 MHz reference, the logic clock (ref_clk in the RTL) |
| rst_n | input | Asynchronous reset, low active |
| cal_start | input | Start the SAR calibration |
| wake, sleep | input | Leave and enter sleep |
| track | input | Sampled at wake: count and correct the code before injection |
| manual, code_manual[9:0] | input | Force a code onto the DAC |
| div | input | Prescaler output |
| code[9:0] | output | Code held for the DAC |
| cal_done, cal_fail | output | End of calibration, or div missing during a window |
| en, inj_en | output | Macro enable and injection enable |
| ready | output | 32 reference periods after inj_en |
| dac_t[14:0], dac_b[5:0] | output | Decoded code |

## 4 Files

| Folder | Contents |
|---|---|
| ip/ | One SPICE subcircuit a block, and ilro8.sp, the analog top |
| rtl/ | lo_ctrl and its modules in SystemVerilog |
| bench/ | ngspice testbenches and their common includes |
| signoff/ | Sign-off configuration, locked limits and open items |
| doc/ | Design review, design notes and records |
| tests/ | Unit tests, test cases and planted faults |
| tools/ | Generators of bench inputs and records |
