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
free-running frequency is nearest 403.52 MHz. The datasheet is
doc/datasheet.rst.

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

The figures below come from one `.ci/run` on a clean clone of commit
9fb0b02, 2026-12-22, with an empty HOME (exit 0 after 39 minutes, ilro8
SIGNOFF OPEN and ring_core SIGNOFF PASS). This is revision B's ring core:
its starve devices and the ring bias diodes share one length (L=3) at four
times the former area, each cell cuts its current in sleep at its starved
rails, the buffers' first stage is halved, and the core is redrawn at the
same cell pitch and phase pins. The ring core (four delay cells and
phase_net) is simulated from the capacitance extraction of its drawing in
every bench. The DAC, slimmer, buffers, prescaler and the kit cells of the
logic interface are schematics with estimated wire loads. The model rows
come from the real-number model, fitted at each corner in the same run, and
the logic rows from Icarus and the OpenROAD flow. Worst values are over the
corners tt (1.80 V, 27 C), ss (1.62 V, 0 C, high passives) and ff (1.98 V,
70 C, low passives). The last column gives the figure of the same row on
the former core (CI run of 2fc623d).

| Row | Limit | Worst figure | Corner | Source | State | Former core |
|---|---|---|---|---|---|---|
| phase_sigma | at most 2.25 deg2, mean of 20 samples | 1.274 deg2 | ss, 0 C | extracted | met | 0.461 |
| phase_sigma_stretch | at most 1.0 deg2 | 1.274 deg2 | ss, 0 C | extracted | missed (stretch) | 0.461 |
| range_low | f(0) at most 395 MHz | 368.7 MHz | ff | extracted | met | 336.5 (tt) |
| range_high | f(1023) at least 412 MHz | 439.7 MHz | ss | extracted | met | 433.0 |
| monotonic | smallest carry step at least 0 | 0.187 MHz | ss | extracted | met | 0.151 |
| carry_step | largest carry step at most 0.3 MHz | 0.202 MHz | ff | extracted | met | 0.198 (tt) |
| lock_settle | at most 2.0 us | 0.357 us | ff | extracted | met | 0.676 (ff) |
| startup | at most 0.5 us | 0.426 us | ss | extracted | met | 0.292 |
| stability | phase margin at least 45 deg | 49.6 deg | ff | schematic DAC | met | 51.7 |
| function_tt | lock error at most 20 ppm | 0.015 ppm | tt | extracted | met | 1.21 |
| function | lock error at most 20 ppm, every corner | 0.74 ppm | ss | extracted | met | 1.21 (tt) |
| power | at most 3.0 mW | 1.702 mW | tt | extracted | met | 2.105 |
| power_stretch | at most 1.8 mW | 1.702 mW | tt | extracted | met (stretch) | 2.105 |
| model_agree | model within 1 % of transistors at codes 0, 512, 1023 | 0.016 % | ff | model and extracted | met | 0.013 |
| cal_error | at most 0.3 MHz after the search | 0.027 MHz | ss | model | met | 0.072 (tt) |
| cal_time | at most 3.5 ms | 3.219 ms | tt | model | met | 3.219 (ss) |
| logic_bench | no failed check | 0 failures | behavioural | Icarus | met | 0 |
| logic_reset | no unknown output after reset | 0 unknown bits | behavioural | Icarus | met | 0 |
| flow_slack | no negative slack, slow and fast, 5 % derate | 0.095 ns | fast, hold | OpenROAD flow | met | 0.095 |
| flow_clean | no routing or antenna violation | 0 | | OpenROAD flow | met | 0 |
| model_monotonic | model's DAC steps at least 0 over all codes | 0.990 LSB | ff | model | met | 0.990 |
| prescaler_ratio | 31.75 to 32.25 lo[0] cycles a div period | 31.990 | ss | extracted | met | 32.010 (tt) |
| prescaler_margin | divides by 32 from 230 to 800 MHz, both start states | div_ok = 1 | tt, ss, ff | schematic | met | 1 |
| carry_mismatch_monotonic | at least 0 MHz, 20 samples | 0.029 MHz | ss | schematic DAC | met | 0.050 |
| carry_mismatch_step | at most 0.3 MHz, 20 samples | 0.382 MHz | ss | schematic DAC | missed, out of reach | 0.356 |
| phase_drift | lo0 drift at most 2 deg over 16 periods from 0.65 us after inj_en | 0.235 deg | ff | extracted | met | 0.786 (tt) |
| startup_mismatch | at most 0.5 us, 5 samples | 0.433 us | ss | extracted | met | 0.296 |
| range_high_mismatch | f(1023) mean less 3 sigma at least 412 MHz, 8 samples | 433.5 MHz | ss | extracted | met | 422.7 |
| range_low_mismatch | f(0) mean plus 3 sigma at most 395 MHz, 8 samples | 374.8 MHz | ff | extracted | met | 351.4 (tt) |
| range_high_sigma | sigma of f(1023) at most 1 % | 0.53 % | tt | extracted | met | 1.17 (ff) |
| range_low_sigma | sigma of f(0) at most 1 % | 0.61 % | tt | extracted | met | 1.42 |
| lock_range | narrower lock-range edge at least 1.0 MHz | 1.88 MHz (held offset, a lower bound) | ss | extracted | met | 1.88 |
| phase_symmetry (ring_core) | largest step error at most 0.5 deg | 0.280 deg | tt | extracted | met | 0.268 (ss) |

The range rows under mismatch now run at the corners nearest their limits
on the L=3 ring (code 0 at ff and tt, code 1023 at ss and tt). Both sigma
rows also met on two further seed sets (0.39 to 0.92 %, starve_dac design
notes, Frequency sigma of revision B), and the free-running range holds at
the five crossings of doc/crossed_corners.md. The only row missed is
carry_mismatch_step, listed in `signoff/pending` with its figure and
recorded as out of reach by its three attempts (doc/attempts), so a
release may stand with it printed as unmet. It is the subject of the DAC
work that follows.

The power stretch limit is met. phase_sigma_stretch is missed by
0.27 deg2: the buffers' first stage, halved for the power, adds about
1 deg2 at ss, and a stage of 4.5 or 6 um2 read no better on four samples
(Ring core design notes, section 13). The bias held through sleep that the
revision planned was tried and set aside (starve_dac design notes, Held
ring bias through sleep): the lines rest at their rails in sleep, and the
DAC's overshoot at wake recharges them.

The lock and whole-macro benches read their lock transients at a 20 ps
step limit and each period's phase as the mean of its 32 lo0 rises, and
they start the starved rails at their running level (doc/bench_changes.md,
Starved rails of revision B and what follows it). At 50 ps the locked phase
of this core at ss scattered by about 2 deg from one period to the next,
against 0.007 deg at 10 ps.

The planted faults prescaler_extra_stage (prescaler_margin),
dac_unit_swapped_drain (model_monotonic), sar_clear_at_window (logic_bench)
and layout_missing_via (LVS of the ring core) were caught in the same run.

That run used 4.27 CPU hours of ngspice for ilro8 (15,373 s), 222 s more
for the ring core's own bench, and 39 minutes in all, inside the
project's ceiling of 6 CPU hours and 60 minutes (doc/cpu_time.md, `make
cpu-record` on its logs). The whole-circuit bench took 3,823 s against its
budget of 3,000 s and the lock bench 2,920 s against 2,700 s, both over
their budgets because their lock transients run at a 20 ps step limit. The record
counts the elapsed time that ngspice reports, so it includes the machine's
contention. A machine with fewer than 8 cores cannot finish these runs
within CI's limit.

An earlier CI run of this core, on 8f69bf3, failed lock_settle (99 us at
ss) and phase_drift (3.36 deg at tt) on that scatter, and the one before,
on d2a3705, failed phase_sigma at 70 C, where the phase trims read rails
that had not settled (doc/bench_changes.md).

`signoff run signoff/ilro8.toml --release` was last run on 2fc623d and was
not run on this core.

## 2 Use

Two commands are needed. The first runs the whole-circuit bench at the
typical corner, the second runs every test as CI does.

```
make top
make test
```

`make top` builds the Verilator model of lo_ctrl and the ring-core GDS in
about 20 s and then runs the bench, one ngspice process, for about 22
minutes (1,314 s of ngspice at tt in the CI run of 9fb0b02). While it runs it prints each run
of the bench as it is reached, with the minutes since the start (the two
trim runs and their codes, the main run at the trimmed code, and the read
of 16 reference periods), then lock_err_ppm, phase_drift_deg and the
bench's verdict. `make test` takes about 39 minutes on 8 cores, as long as
a CI run. It prints the unit tests as they run, the open items, and then
signoff's lines for each configuration as its checks end. The spec check
of ilro8 takes most of that time and prints nothing until it ends, while
the log of each of its runs appears under build/signoff/ilro8/spec.

The project needs the `signoff` command of this machine as its sign-off
tool, ngspice 45 with XSPICE d_cosim, Verilator (lo_ctrl in the
whole-circuit bench), Icarus Verilog, Magic and Netgen (signoff's DRC, LVS
and extraction), a Python with the klayout module (named by `PYTHON_EXE`,
default `python3`) for the layout script and the implant check, and the sky130A PDK under
`$PDK_ROOT`. `make test` builds lo_ctrl for d_cosim and the ring-core GDS
(`make gds`, build/gds/ring_core.gds, never committed), runs the unit tests of the record
generators and the known-answer tests of the bench measures (phase steps,
carry steps, settling, trim and lock error), prints the open items, holds
the GDS to the implant rule (tools/implant_check.py, section 5), and then
runs `signoff run` on every configuration in `signoff/`. The last line of signoff
is its verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means
that everything that failed is on the list of open items in
`signoff/pending`, and the work is not signed off.

`make logic` runs the self-checking bench of lo_ctrl around the real-number
model and its reset test in Icarus, into build/logic. Each bench prints a
line for every case and ends with its figure (failures and
reset_unknowns).

`make sweep` records ring frequency and swing against starve current, with
and without the phase network, at tt and ff (doc/starve_sweep.md).
`make crossed` runs each block's shortest bench once at five crossings of
the supply, temperature, process and passive ranges, outside CI
(doc/crossed_corners.md). `make cpu-record` writes the CPU time of the last
sign-off run, with the record of the benches changed for speed
(doc/cpu_time.md).
`make layout-plot` draws build/gds/ring_core.gds to doc/ring_core_layout.png.
`make plots` draws the datasheet's curves (doc/frequency_code.png,
doc/phase_steps.png, doc/lock_transient.png) from a sign-off run folder,
build/signoff/ilro8 unless PLOT_RUN names another; it installs matplotlib in
a virtual environment under build. `make flow` runs lo_ctrl through the
stock OpenROAD flow into build/flow.
`make noise` estimates the LO's phase noise from a .noise analysis of one
delay cell at tt and ss (doc/phase_noise.md, an estimate only). `make nonet`
runs the phase bench at ss with phase_net disconnected in the extracted core
and records it beside the sign-off samples (doc/nonet_phase.md); without the
network the ring does not oscillate.

## 3 Ports

The analog macro has the ports below. Digital inputs come from kit standard
cells on vddd.

| Port | Direction | Description |
|---|---|---|
| vdda | supply | Ring, network and DAC, 1.62 to 1.98 V; vdda, vddb and vddd at one voltage |
| vddb | supply | Phase buffers, at the voltage of vdda |
| vddd | supply | Slimmer and prescaler, at the voltage of vdda |
| vss | ground | Common ground |
| iref | input | Reference current, 10 uA into the macro; flowing and settled before the supplies ramp, or power-up misses the start-up row at ss and ff (datasheet, section 3) |
| ref | input | 12.61 MHz reference clock |
| en | input | Ring and DAC enable, low in sleep |
| inj_en | input | Injection enable, low during calibration |
| dac_t[14:0] | input | Thermometer MSBs from lo_ctrl |
| dac_b[5:0] | input | Binary LSBs from lo_ctrl |
| lo[7:0] | output | Buffered phases, lo[k] at k x 45 deg |
| div | output | Prescaler output to lo_ctrl |

lo_ctrl has the ports below. Tracking on wake is needed whenever the
supplies or the temperature may have moved since calibration by more than
the drift that a held code tolerates: 41 mV (tt) or 113 mV (ss) of the three
supplies together (at ff the whole supply range), or 3.7 C (tt), 3.5 C (ss)
and 4.4 C (ff) (datasheet, section 9).
ready tells the transmitter that the LO is locked.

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
| cal_done | output | Calibration ended without a failure |
| cal_fail | output | Calibration failed: div missing during a window, or the search ended at code 0 or 1023 with 403.52 MHz out of reach |
| en, inj_en | output | Macro enable and injection enable |
| ready | output | 32 reference periods after inj_en |
| dac_t[14:0], dac_b[5:0] | output | Decoded code |

### Modes of lo_ctrl

lo_ctrl leaves reset with code 512 and en, inj_en and ready low. cal_start
raises en and, after 16 reference cycles for the bias, runs ten count
windows of 4035 reference cycles (320 us), one SAR bit each, with inj_en
low. A bit is cleared only when div gives more than 4035 edges in its
window. At the end the code is held, cal_done and inj_en rise, and ready
follows 32 reference periods later. sleep lowers en and holds the code.
wake raises en and, 8 reference cycles later, inj_en. With track high at
wake the code is first counted and corrected in proportion to the count
error, window after window, until a count lies within 2 of 4035. If four
windows pass without that, a full search is run. inj_en rises at the end
of tracking. manual puts code_manual on code and the DAC outputs while the
search, if started, runs on without reaching them.

cal_fail is raised, and cal_done and inj_en stay low, in two cases. If div
gives no edge in a window, the search stops with the code under trial. If
the search ends at a rail and its last count shows that rail more than the
calibration's allowed error of 0.3 MHz from 403.52 MHz (a count of 4031 or
less at code 1023, 4042 or more at code 1), the rail code is held. The
rule is explained in the lo_ctrl design notes, section 1.

## 4 Files

| Folder | Contents |
|---|---|
| ip/ | One SPICE subcircuit a block, lo_core.sp (the macro without its prescaler) and ilro8.sp, the analog top |
| layout/ | ring_core.py, the klayout.db script that draws the ring core |
| rtl/ | lo_ctrl and its modules in SystemVerilog |
| model/ | Real-number model of the LO in SystemVerilog, its testbench and the model bench's fit script |
| flow/ | Stock OpenROAD flow settings, constraints and script for lo_ctrl |
| bench/ | ngspice testbenches, their common includes and measures, and the crossed-corner configuration |
| signoff/ | Sign-off configuration, locked limits and open items |
| doc/ | Datasheet, design review, design notes and records |
| tests/ | Unit tests, the logic bench of lo_ctrl, test cases and planted faults |
| tools/ | Generators of records and of the layout picture, and the implant check of the layout |

## 5 Layout

The ring core, with its four delay cells and phase network, is drawn by
layout/ring_core.py and signed off by signoff/ring_core.toml (zero DRC
errors in the kit's KLayout deck and in Magic's full rules, LVS match, and
the phase_symmetry row on its extraction). Neither deck reports a diffusion
or tap outside both implants, so `make check` also runs
tools/implant_check.py, which holds every diffusion and tap of the GDS under
nsdm or psdm and fails on any piece left out. The unit tests apply the
planted fault layout_tap_implant, which stops each tap column's implant
short of its ends, to a copy of the layout script, and the check must fail
on the ten column ends of its GDS. Every bench of the macro
simulates that extraction; the DAC, slimmer, buffers and prescaler are
still schematics with estimated wire loads. The picture is made by
`make layout-plot`; the floor plan, the matching and the dummies are
described in doc/ring_core_layout.md.

![ring_core layout, 59.8 um by 130.9 um](doc/ring_core_layout.png)
