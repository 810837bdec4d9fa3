* ============================================================================
* delay_cell.sp  Current-starved pseudo-differential delay cell
* ============================================================================

.subckt delay_cell inp inn outp outn vbp vbn en enb injp injn vdd vss

* starve devices
* L=3 as in the bias diodes of starve_dac, so the mirror ratio is a ratio of
* widths at every corner. 4.45 times the diodes sets the range at the
* corners and crossings with the drawn wiring.
xmps  ptop vbp vdd  vdd sky130_fd_pr__pfet_01v8 w=160.29 l=3    ad=46.48 as=46.48 pd=321.7 ps=321.7 $ three fingers of 53.43
xmns  nbot vbn vss  vss sky130_fd_pr__nfet_01v8 w=80.13  l=3    ad=23.24 as=23.24 pd=161.4 ps=161.4 $ three fingers of 26.71

* sleep switches
* The starve gates keep their voltage through sleep, so the cell's current is
* cut between each starve drain and its starved rail instead. Each switch
* shares the starve row and its finger width, and it is wide because a few
* tens of mV lost here cost 8 % of f(1023) at ss.
xmpsl vtop enb  ptop vdd sky130_fd_pr__pfet_01v8 w=106.86 l=0.15 ad=30.99 as=30.99 pd=214.9 ps=214.9 $ two fingers, about 40 ohm at ss
xmnsl vbot en   nbot vss sky130_fd_pr__nfet_01v8 w=53.42  l=0.15 ad=15.49 as=15.49 pd=108.0 ps=108.0 $ two fingers, about 16 ohm at ss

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
