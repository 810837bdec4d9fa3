# lo_ctrl place and route notes

## 1 Flow

lo_ctrl is placed and routed on sky130hd by the stock OpenROAD-flow-scripts
flow, with the settings in flow/config.mk and the constraints in
flow/constraint.sdc. `make flow` runs flow/run.sh into build/flow, and the
flow bench of signoff/ilro8.toml runs the same script in its own run folder.
The RTL is read by the slang front end built into Yosys, and the d_cosim
wrapper is left out. The script starts from an empty work folder each time,
because the flow's make rules do not follow a change of config.mk or of the
SDC.

After the flow, the routed netlist is timed in OpenSTA with the parasitics
that the flow extracted, one corner loaded in each session, with a derate of
0.95 early and 1.05 late. The script prints the two figures below, and stops
with an error and no figure when a step fails, a report is missing, a line
can't be read, the router's last count of violations differs from the
markers in its report, or a corner has no timed path, a loaded net without
parasitics or a warning from check_setup.

| Figure | Meaning |
|---|---|
| slack_ns | worst setup, hold, recovery or removal slack over the slow and fast corners |
| violations | DRC markers of the final detailed route plus nets that fail the antenna check after the last repair |

The two corners are the kit's sign-off pair, listed below. No library of the
kit is made at 1.98 V, so the fast one, at 1.95 V and -40 C, is the nearest
to the top of the supply range. The flow's extraction rules are nominal, so
both corners read the same parasitics.

| Corner | Liberty | Used by the flow for |
|---|---|---|
| slow | sky130_fd_sc_hd__ss_100C_1v60 | setup and hold repair, sign-off timing |
| fast | sky130_fd_sc_hd__ff_n40C_1v95 | setup and hold repair, sign-off timing |
| typical | sky130_fd_sc_hd__tt_025C_1v80 (the platform's) | synthesis only |

## 2 Constraints

The clocks are given in the table below. div is the prescaler output, the
ring frequency over 32, and stays under about 16 MHz at code 1023 of the
fastest corner, so a 50 ns period covers it with margin.

| Clock | Period (ns) | Uncertainty, setup and hold (ns) | Port driver |
|---|---|---|---|
| ref_clk | 79.3 | 0.2, 0.05 | sky130_fd_sc_hd__buf_4 |
| div | 50.0 | 0.2, 0.05 | sky130_fd_sc_hd__buf_2, as in the prescaler |

The two clocks are asynchronous groups. The edge counter takes gate through
two flip-flops, the window logic takes busy back through two, and the count
bus is read only after busy has fallen, so no path between the domains is
timed.

The ports are constrained against ref_clk as listed below. An input delay of
20 % of the period is 15.86 ns.

| Ports | Kind | Constraint |
|---|---|---|
| code_manual[9:0] | static test setting, taken without a synchronizer | input delay 0 to 15.86 ns, setup and hold timed |
| cal_start, wake, sleep, manual, track | asynchronous, through two-flop synchronizers | input delay 0 to 15.86 ns, no hold check |
| rst_n | asserted at once, released through the reset synchronizers of both domains | input delay 0 to 15.86 ns, no removal check |
| every output | registered in the ref_clk domain | output delay 0 to 15.86 ns, 10 fF load |

The port delays count from the ideal edge of ref_clk at its port. Setup has
more than 40 ns of room, and the flow's hold repair after the clock tree
pads the code_manual paths against the tree's latency, so the SDC is not
read again after the clock tree is built.

## 3 Results

The layout of lo_ctrl has the figures below (`signoff sim signoff/ilro8.toml
flow`, 2026-12-21). The flow took 167 s of wall time and 265 CPU seconds on
two threads in that run. Two earlier runs of the same flow on a busier
machine took 389 and 400 CPU seconds and gave the same layout and figures.

| Quantity | Value |
|---|---|
| Cells, without taps and fill | 1408 |
| Tap cells | 390 |
| Die | 176.59 um by 176.59 um, 31184 um2 |
| Core | 173.88 um by 171.36 um, 29796 um2 |
| Utilisation of the core by cells and taps | 47.1 % |
| Setup slack, slow and fast corner | 42.528 ns, 47.565 ns |
| Hold slack, slow and fast corner | 0.344 ns, 0.138 ns |
| Routing DRC and antenna violations | 0 |

The worst hold path at the fast corner is the removal check of a SAR
register, reset from the ref_clk reset synchronizer. The cells are made up
as given in the flow's final report, listed below.

| Cell class | Count | Area (um2) |
|---|---:|---:|
| Sequential | 188 | 4721 |
| Multi-input combinational | 951 | 6765 |
| Inverter | 130 | 488 |
| Timing repair buffer | 103 | 881 |
| Clock buffer | 20 | 500 |
| Clock inverter | 16 | 194 |

## 4 Failures met

| Failure | Cause | Fix |
|---|---|---|
| The first cut of run.sh stopped at the slow corner with 42 drivers without parasitics | OpenSTA's annotation report lists every driver pin that has no SPEF entry. Here these were the unused SUM and COUT outputs of half adders, the dummy loads of the clock tree (clkload) and the unused LO output of two tie cells, which drive no load, so the extraction writes nothing for them | The script counts only unannotated drivers whose net has a load. There are none at either corner |
