* ============================================================================
* delay_cell.sp  Current-starved pseudo-differential delay cell
* ============================================================================

.subckt delay_cell inp inn outp outn vbp vbn en enb injp injn vdd vss

* starve devices
* L=3 as in the bias diodes of starve_dac, so the mirror ratio is a ratio of
* widths at every corner.
xmps ptop vbp vdd  vdd sky130_fd_pr__pfet_01v8 w=234  l=3    ad=67.86 as=67.86 pd=468.6 ps=468.6 $ 6.5x the vbp diode
xmns nbot vbn vss  vss sky130_fd_pr__nfet_01v8 w=117  l=3    ad=33.93 as=33.93 pd=234.6 ps=234.6 $ 6.5x the vbn diode pair

* sleep switches
* The starve gates keep their voltage through sleep, so the cell's current is
* cut between each starve drain and its starved rail instead.
xmpsl vtop enb ptop vdd sky130_fd_pr__pfet_01v8 w=24   l=0.15 ad=6.96  as=6.96  pd=48.58 ps=48.58 $ about 10 mV at the running current, ss
xmnsl vbot en  nbot vss sky130_fd_pr__nfet_01v8 w=12   l=0.15 ad=3.48  as=3.48  pd=24.58 ps=24.58 $ as xmpsl

* main inverters
xmp1 outn inp vtop vdd sky130_fd_pr__pfet_01v8 w=12  l=0.15 ad=3.48  as=3.48  pd=24.58 ps=24.58 $ keeps the starve in charge of f at ss with the drawn wiring
xmn1 outn inp vbot vss sky130_fd_pr__nfet_01v8 w=6   l=0.15 ad=1.74  as=1.74  pd=12.58 ps=12.58
xmp2 outp inn vtop vdd sky130_fd_pr__pfet_01v8 w=12  l=0.15 ad=3.48  as=3.48  pd=24.58 ps=24.58
xmn2 outp inn vbot vss sky130_fd_pr__nfet_01v8 w=6   l=0.15 ad=1.74  as=1.74  pd=12.58 ps=12.58

* cross-coupled latch
* The latch hangs between the starved rails, so it can only take a share of
* the starve current and never holds the cell against the main inverters.
xmp3 outn outp vtop vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3  ad=0.122 as=0.122 pd=1.42 ps=1.42  $ about 4% of the main pair
xmn3 outn outp vbot vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3  ad=0.122 as=0.122 pd=1.42 ps=1.42
xmp4 outp outn vtop vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3  ad=0.122 as=0.122 pd=1.42 ps=1.42
xmn4 outp outn vbot vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3  ad=0.122 as=0.122 pd=1.42 ps=1.42

* injection pair and its mirror dummies
* Each output carries one NMOS and one PMOS of equal size, so both sides load
* alike whether the pair is driven (cell 0) or held off (cells 1 to 3).
xmn5 outp injp vss  vss sky130_fd_pr__nfet_01v8 w=6   l=0.15 ad=1.74  as=1.74  pd=12.58 ps=12.58 $ sets the lock range
xmp5 outn injn vdd  vdd sky130_fd_pr__pfet_01v8 w=12  l=0.15 ad=3.48  as=3.48  pd=24.58 ps=24.58
xmn6 outn vss  vss  vss sky130_fd_pr__nfet_01v8 w=6   l=0.15 ad=1.74  as=1.74  pd=12.58 ps=12.58 $ dummy
xmp6 outp vdd  vdd  vdd sky130_fd_pr__pfet_01v8 w=12  l=0.15 ad=3.48  as=3.48  pd=24.58 ps=24.58 $ dummy

.ends delay_cell
