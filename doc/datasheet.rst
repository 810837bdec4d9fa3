==========================================
ilro8 eight-phase LO for 401 to 406 MHz
==========================================

1 Description
=============

ilro8 is an eight-phase local oscillator hard macro for a MICS-band implant
transmitter on SKY130. A four-stage pseudo-differential ring of
current-starved delay cells runs at 403.52 MHz, locked to the 32nd
sub-harmonic of a 12.61 MHz reference through a pulse slimmer, and gives
eight phases 45 deg apart. Each phase node is tied to its two neighbours by
a res_high_po resistor of about 9 kOhm, which averages the stage delays, so
the phase error from device mismatch is filtered. A 10-bit segmented DAC sets
the starve current, eight inverter buffers drive one power-amplifier slice
of about 40 fF each, and a divide-by-32 prescaler feeds the calibration
logic lo_ctrl. At power-up lo_ctrl finds, by a 10-bit successive
approximation over fixed count windows of 320 us, the code whose
free-running frequency is nearest 403.52 MHz. Injection then pulls the ring
onto the reference.

The block diagram is shown below.

::

                        en                     inj_en
   iref --> starve_dac --vbp/vbn--+              |
              ^ dac_t[14:0]       v              v
              | dac_b[5:0]  +-----------+   +-------------+
              |             | ring_core |<--|pulse_slimmer|<-- ref 12.61 MHz
              |             | 4 cells + |inj+-------------+
              |             | phase_net |
              |             +-----+-----+ ph[7:0]
              |                   v
              |             phase_buffer x8 --> lo[7:0] --> PA slices (40 fF)
              |                   | tap of lo[0]'s buffer
              |                   v
              |             prescaler /32
              |                   | div, 12.6 MHz
              +---- lo_ctrl <-----+   (SAR, window timer, edge counter,
                                       decoder, clocked by ref)

The ring core is drawn and simulated from its extraction in every bench.
The DAC, slimmer, buffers and prescaler are schematics with estimated wire
loads, and lo_ctrl is placed and routed by the stock OpenROAD flow.

2 Ports
=======

The analog macro has the ports below. Digital inputs come from kit standard
cells on vddd.

======================= ========= ===============================================
Port                    Direction Description
======================= ========= ===============================================
vdda                    supply    Ring, network and DAC
vddb                    supply    Phase buffers
vddd                    supply    Slimmer and prescaler
vss                     ground    Common ground
iref                    input     Reference current, 10 uA into the macro
ref                     input     12.61 MHz reference clock
en                      input     Ring and DAC enable, low in sleep
inj_en                  input     Injection enable, low during calibration
dac_t[14:0]             input     Thermometer MSBs from lo_ctrl
dac_b[5:0]              input     Binary LSBs from lo_ctrl
lo[7:0]                 output    Buffered phases, lo[k] at k x 45 deg
div                     output    Prescaler output to lo_ctrl
======================= ========= ===============================================

lo_ctrl has the ports below.

======================== ========= ==============================================
Port                     Direction Description
======================== ========= ==============================================
ref                      input     12.61 MHz reference, the logic clock
rst_n                    input     Asynchronous reset, low active
cal_start                input     Start the calibration
wake, sleep              input     Leave and enter sleep
track                    input     Sampled at wake, count and correct the code
                                   before injection
manual, code_manual[9:0] input     Force a code onto the DAC
div                      input     Prescaler output
code[9:0]                output    Code held for the DAC
cal_done                 output    Calibration ended without a failure
cal_fail                 output    div missing in a window, or 403.52 MHz out
                                   of reach at code 0 or 1023
en, inj_en               output    Macro enable and injection enable
ready                    output    32 reference periods after inj_en
dac_t[14:0], dac_b[5:0]  output    Decoded code
======================== ========= ==============================================

3 Operating conditions
======================

The macro is specified over the conditions below. The sign-off corners are
tt (1.80 V, 27 C, typical passives), ss (1.62 V, 0 C, high resistance and
capacitance) and ff (1.98 V, 70 C, low resistance and capacitance).

=============================== ================================================
Condition                       Value
=============================== ================================================
Supply vdda, vddb, vddd         1.62 to 1.98 V, the three at one voltage
Temperature                     0 to 70 C
Reference current iref          10 uA, flowing and settled before the
                                supplies ramp
Reference clock ref             12.61 MHz, CMOS levels
Output load                     one PA slice a phase, about 40 fF
Output frequency, locked        403.52 MHz (32 x ref)
=============================== ================================================

vdda, vddb and vddd are one voltage, not separate regulators. en and injn
come from kit cells on vddd and drive devices on vdda: the ring's NMOS sleep
switches, and cell 0's injection PMOS, whose gate idles at vddd with its
source at vdda.

iref alone charges the gates on the iref node (the eight reference stacks,
the replica stack and the follower pull-down). Until they pass threshold the
replica mirror is off and the DAC gives the ring no current. The start-up
figures of sections 4 and 8 hold with iref flowing and settled before the
supplies ramp. With iref starting together with the supplies, power-up with
en high fails the start-up row's 0.5 us at ss and ff. Sleep is not
affected, since iref keeps flowing through the reference diode in sleep.

4 Results
=========

Each row of the specification is listed below with its limit, its worst
figure, the corner of that figure, and where it comes from: the extracted
ring core (revision B) with the other blocks as schematics, the DAC alone as a
schematic, the real-number model, or the logic in Icarus and the OpenROAD
flow. Every figure comes from the CI run of 9fb0b02, 2026-12-22, on a
clean clone with an empty HOME.

.. list-table::
   :header-rows: 1
   :widths: 16 26 14 10 12 14

   * - Row
     - Limit
     - Worst figure
     - Corner
     - Source
     - State
   * - phase_sigma
     - at most 2.25 deg2, mean of 20 samples
     - 1.274 deg2
     - ss, 0 C
     - extracted
     - met
   * - phase_sigma_stretch
     - at most 1.0 deg2
     - 1.274 deg2
     - ss, 0 C
     - extracted
     - missed (stretch)
   * - range_low
     - f(0) at most 395 MHz
     - 368.7 MHz
     - ff
     - extracted
     - met
   * - range_high
     - f(1023) at least 412 MHz
     - 439.7 MHz
     - ss
     - extracted
     - met
   * - monotonic
     - smallest carry step at least 0
     - 0.187 MHz
     - ss
     - extracted
     - met
   * - carry_step
     - largest carry step at most 0.3 MHz
     - 0.202 MHz
     - ff
     - extracted
     - met
   * - lock_settle
     - at most 2.0 us
     - 0.357 us
     - ff
     - extracted
     - met
   * - startup
     - at most 0.5 us
     - 0.426 us
     - ss
     - extracted
     - met
   * - stability
     - phase margin at least 45 deg
     - 49.6 deg
     - ff
     - schematic DAC
     - met
   * - function_tt
     - lock error at most 20 ppm
     - 0.015 ppm
     - tt
     - extracted
     - met
   * - function
     - lock error at most 20 ppm, every corner
     - 0.74 ppm
     - ss
     - extracted
     - met
   * - power
     - at most 3.0 mW
     - 1.702 mW
     - tt
     - extracted
     - met
   * - power_stretch
     - at most 1.8 mW
     - 1.702 mW
     - tt
     - extracted
     - met (stretch)
   * - model_agree
     - model within 1 % of transistors at codes 0, 512, 1023
     - 0.016 %
     - ff
     - model and extracted
     - met
   * - cal_error
     - at most 0.3 MHz after the search
     - 0.027 MHz
     - ss
     - model
     - met
   * - cal_time
     - at most 3.5 ms
     - 3.219 ms
     - tt
     - model
     - met
   * - logic_bench
     - no failed check
     - 0 failures
     - behavioural
     - Icarus
     - met
   * - logic_reset
     - no unknown output after reset
     - 0 unknown bits
     - behavioural
     - Icarus
     - met
   * - flow_slack
     - no negative slack, slow and fast, 5 % derate
     - 0.095 ns
     - fast, hold
     - OpenROAD flow
     - met
   * - flow_clean
     - no routing or antenna violation
     - 0
     -  
     - OpenROAD flow
     - met
   * - model_monotonic
     - model's DAC steps at least 0 over all codes
     - 0.990 LSB
     - ff
     - model
     - met
   * - prescaler_ratio
     - 31.75 to 32.25 lo[0] cycles a div period
     - 31.990
     - ss
     - extracted
     - met
   * - prescaler_margin
     - divides by 32 from 230 to 800 MHz, both start states
     - div_ok = 1
     - tt, ss, ff
     - schematic
     - met
   * - carry_mismatch_monotonic
     - at least 0 MHz, 20 samples
     - 0.029 MHz
     - ss
     - schematic DAC
     - met
   * - carry_mismatch_step
     - at most 0.3 MHz, 20 samples
     - 0.382 MHz
     - ss
     - schematic DAC
     - missed, out of reach
   * - phase_drift
     - lo0 drift at most 2 deg over 16 periods from 0.65 us after inj_en
     - 0.235 deg
     - ff
     - extracted
     - met
   * - startup_mismatch
     - at most 0.5 us, 5 samples
     - 0.433 us
     - ss
     - extracted
     - met
   * - range_high_mismatch
     - f(1023) mean less 3 sigma at least 412 MHz, 8 samples
     - 433.5 MHz
     - ss
     - extracted
     - met
   * - range_low_mismatch
     - f(0) mean plus 3 sigma at most 395 MHz, 8 samples
     - 374.8 MHz
     - ff
     - extracted
     - met
   * - range_high_sigma
     - sigma of f(1023) at most 1 %
     - 0.53 %
     - tt
     - extracted
     - met
   * - range_low_sigma
     - sigma of f(0) at most 1 %
     - 0.61 %
     - tt
     - extracted
     - met
   * - lock_range
     - narrower lock-range edge at least 1.0 MHz
     - 1.88 MHz (held offset, a lower bound)
     - ss
     - extracted
     - met
   * - phase_symmetry (ring_core)
     - largest step error at most 0.5 deg
     - 0.280 deg
     - tt
     - extracted
     - met

One row is missed. carry_mismatch_step carries three recorded attempts
(doc/attempts, and the DAC design notes), which show it out of reach in
this revision. function is read over 16 reference periods. Its numerical
floor was read on the former core at a 50 ps step limit (3.21 ppm at ss,
the worst of seven windows shifted across one locked run, whole-macro
design notes, section 3) and was not read again on this core, whose main
run now steps at 20 ps.

5 Frequency against code
========================

The free-running frequency against code is shown below at the three
corners. The lines are the real-number model, fitted at each corner to the
DAC at 25 codes and to the ring at four codes, and the dots are transistor
runs of the macro without its prescaler, the check codes 0, 512 and 1023
among them (model bench, CI run of 9fb0b02, 2026-12-22).

.. image:: frequency_code.png
   :alt: free-running frequency against code at tt, ss and ff

The model's figures at each corner are given below. The gain is the slope
at code 512, and the supply and temperature sensitivities are read at code
400.

======== ========= ========= ========= ======== ============ ============ ==========
Corner   f(0)      f(512)    f(1023)   Largest  Gain at 512  Supply       Temperature
         (MHz)     (MHz)     (MHz)     error    (MHz/uA)     (MHz/mV)     (MHz/C)
======== ========= ========= ========= ======== ============ ============ ==========
tt       330.02    404.57    477.60    0.011 %  14.09        -0.029       +0.327
ss       309.04    378.63    439.69    0.013 %  12.39        +0.011       +0.346
ff       368.75    446.99    521.41    0.016 %  14.60        +0.002       +0.271
======== ========= ========= ========= ======== ============ ============ ==========

The largest error is the model against the transistor runs at codes 0, 512
and 1023, which the fit never used (row model_agree, at most 1 %). The
model's DAC, stepped through all 1024 codes, has its largest DNL of 0.29 to
0.34 LSB at code 64 and no negative step (doc/linearity.md, `make
linearity`).

6 Phase accuracy
================

The adjacent-phase steps of lo[7:0] under fixed-seed mismatch are shown
below for the 20 samples of the phase row at ss and 1.62 V (CI run of
9fb0b02, 2026-12-22). The mean square step error is 1.274 deg2 at 0 C and
1.121 deg2 at 70 C, a sigma of 1.13 deg against the limit of 1.5 deg. The
stretch limit of 1 deg is missed, because the buffers' first stage was
halved to 3 um2 for the power row and adds about 1 deg2 at ss (the ring
nodes alone read 0.13 to 0.68 deg2 on the samples read by hand).

.. image:: phase_steps.png
   :alt: distribution of the phase-step error over the mismatch samples

Without phase_net the ring does not oscillate: in a run of the same bench,
same samples and seeds, with the network's resistors disconnected in the
extraction, all 40 samples stopped within a few cycles. The cell's latch is
too weak to keep a ring of eight inverters moving on its own, and the
network is what breaks its static state. The run is recorded in
doc/nonet_phase.md as a finding, not a limit.

7 Power
=======

The power at tt (1.80 V, 27 C), locked at the trimmed code, is broken down
below (power bench and the DAC alone at code 512, CI run of 9fb0b02, 2026-12-22).

================================== ============ ==========================
Part                               Power (mW)   Source
================================== ============ ==========================
Ring and phase network             0.70         vdda less the DAC
DAC with its bias and replica      0.19         DAC alone, mean of 20 samples
vdda in all                        0.89         power bench
Phase buffers with their PA loads  0.81         power bench, vddb
Total, row power                   1.702        power bench
================================== ============ ==========================

The PA slices run from their own supply and are not included. The stretch
goal of 1.8 mW is met.

8 Calibration and wake timing
=============================

The timing of calibration and wake is given below, in reference periods of
79.3 ns where the logic sets it.

================================ ======================== ====================
Step                             Time                     Source
================================ ======================== ====================
Bias wait after cal_start        16 periods, 1.27 us      lo_ctrl
One count window                 4035 periods, 320 us     lo_ctrl
Whole search, ten windows        3.22 ms                  model bench
wake to inj_en                   8 periods, 0.63 us       lo_ctrl
Tracking, each window            4035 periods, 320 us     lo_ctrl, only with track
Lock within 2 deg of final       at most 0.357 us          lock bench, ff
inj_en to ready                  32 periods, 2.54 us      lo_ctrl
================================ ======================== ====================

The lock from 0.3 MHz off is shown below at tt, for the two codes just
beyond 0.3 MHz above and below 403.52 MHz, each from an arbitrary start and
from a start 180 deg away (lock bench, CI run of 9fb0b02, 2026-12-22).
The phase is read once a reference period.

.. image:: lock_transient.png
   :alt: lo0 phase against time after inj_en, four starts at tt

In sleep the ring's bias lines rest at their rails, and at wake the DAC's
overshoot recharges them, so a wake takes the same time after a sleep of
any length. The ring oscillates at full swing at most 0.06 us after en in
the start-up bench's wake case, and power-up with en high takes up to
0.43 us (ss) with iref flowing and settled before the supplies ramp. With
iref starting together with the supplies it fails the start-up row's
0.5 us at ss and ff, because iref alone charges the reference diode's gate
(section 3).

Tracking repeats a count and a correction in proportion to the count error
until a count lies within 2 of 4035 (0.2 MHz). After four windows without
that, a full search is run.

9 Drift that a held code tolerates
==================================

A held code stays locked while its free-running frequency stays inside the
lock range. After calibration the frequency lies within about 0.2 MHz of
403.52 MHz, and the narrower edge of the lock range holds at least 1.88 MHz
at ss (lock_range bench, CI run of 9fb0b02, 2026-12-22), so the table keeps a margin of 1.2 MHz.
The supply and temperature that move the frequency by that much are listed
below, from the model bench's sensitivities at code 400 (section 5). The
supply figures are for vdda, vddb and vddd moving together. vddd moving
alone moves the frequency and the phase steps through en and injn
(section 3), and the table does not cover it.

======== ================ ================ ==================
Corner   Supply drift     Temperature      Calibrated code
         held (mV)        drift held (C)
======== ================ ================ ==================
tt       41               3.7              505
ss       113              3.5              712
ff       beyond the range 4.4              225
======== ================ ================ ==================

The L=3 ring moves by at most 0.03 MHz per mV of supply, against 0.08 to
0.23 MHz per mV on the former core, so a held code is now set by the
temperature. At ff the supply slope is 0.002 MHz per mV, and no supply
inside 1.62 to 1.98 V moves the frequency by 1.2 MHz. In the model bench a
part calibrated at one supply and woken 20 mV higher stayed locked on a
plain wake at every corner, and locked again after a tracking wake (model
bench at tt, ss and ff on c91d055, 2026-12-22). A part that must wake after
a larger change of temperature than these since its calibration is woken
with track high.

10 Phase noise
==============

ngspice has no periodic noise analysis, so the phase noise is an estimate
from a .noise analysis of one delay cell at its switching point, with its
real loads (doc/phase_noise.md, `make noise`). It is labelled as an estimate
everywhere. Inside the lock range the output follows the reference
multiplied by 32, its phase noise plus 30.1 dB. Outside it the free-running
ring is seen, estimated below.

====================== ================== ==================
Offset                 Free-running, tt   Free-running, ss
====================== ================== ==================
100 kHz                -86.6 dBc/Hz       -88.6 dBc/Hz
1 MHz                  -106.6 dBc/Hz      -108.6 dBc/Hz
10 MHz                 -126.6 dBc/Hz      -128.6 dBc/Hz
====================== ================== ==================

The estimate takes white noise only, with the slew of the locked ring.
Taking the slew from the cell's DC current instead gives 18 dB (tt) to
30 dB (ss) more at 1 MHz, and that spread is its main uncertainty.

11 Control logic
================

lo_ctrl is placed and routed on sky130hd by the stock OpenROAD flow
(`make flow`, flow/run.sh). The figures below come from the flow bench
in the CI run of 9fb0b02, 2026-12-22, which ran the flow once and timed
its own slow and fast corners.

=============================================== ===============================
Quantity                                        Value
=============================================== ===============================
Cells, without taps and fill                    1399, and 396 tap cells
Die                                             31,928 um2, square
Utilisation of the core                         46.7 %
Setup slack, slow and fast corner, 5 % derate   42.17 ns, 47.52 ns
Hold slack, slow and fast corner, 5 % derate    0.275 ns, 0.095 ns
Routing DRC and antenna violations              0
=============================================== ===============================

The slow corner is the kit's ss library at 1.60 V and 100 C and the fast
one its ff library at 1.95 V and -40 C, the nearest it has to 1.98 V.

12 Layout
=========

The ring core, four delay cells and the phase network, is drawn by
layout/ring_core.py in one row in the order of the ring, with equal phase
wires, grounded shields between phases, dummies at every row end, and each
complementary pair of network resistors on a common centroid. It measures
59.8 um by 130.9 um (7,830 um2), passes DRC in the kit's KLayout deck and in
Magic, matches its schematic in LVS, and its largest phase-step error on
the extraction is 0.280 deg at tt (phase_symmetry, at most 0.5 deg).

.. image:: ring_core_layout.png
   :alt: ring_core layout
