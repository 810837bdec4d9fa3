* ============================================================================
* delay_cell.sp  Current-starved pseudo-differential delay cell
* ============================================================================

.subckt delay_cell inp inn outp outn vbp vbn en enb injp injn vdd vss

* starve devices
* L=3 as in the bias diodes of starve_dac, so the mirror ratio is a ratio of
* widths at every corner. 4.6 times the diodes sets the range at the
* corners and crossings with the drawn wiring.
xmps  ptop vbp vdd  vdd sky130_fd_pr__pfet_01v8 w=166.14 l=3    ad=48.18 as=48.18 pd=333.4 ps=333.4 $ three fingers of 55.38
xmns  nbot vbn vss  vss sky130_fd_pr__nfet_01v8 w=83.07  l=3    ad=24.09 as=24.09 pd=167.3 ps=167.3 $ three fingers of 27.69

* sleep switches
* The starve gates keep their voltage through sleep, so the cell's current is
* cut between each starve drain and its starved rail instead. Each switch
* shares the starve row and its finger width, and it is wide because a few
* tens of mV lost here cost 8 % of f(1023) at ss.
xmpsl vtop enb  ptop vdd sky130_fd_pr__pfet_01v8 w=110.76 l=0.15 ad=32.12 as=32.12 pd=222.7 ps=222.7 $ two fingers, about 40 ohm at ss
xmnsl vbot en   nbot vss sky130_fd_pr__nfet_01v8 w=55.38  l=0.15 ad=16.06 as=16.06 pd=111.9 ps=111.9 $ two fingers, about 16 ohm at ss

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
