* ============================================================================
* prescaler.sp  Divide-by-32 prescaler, two TSPC and three static stages
* ============================================================================

.subckt prescaler clk div vdd vss

* ----------------------------------------------------------------------------
* TSPC stage 1, clk to c1
* ----------------------------------------------------------------------------

* t1_qb is fed straight back as the data input. It floats while clk is low,
* for at most 2.2 ns at 230 MHz, far shorter than its leakage time.

* input stage
xp1a t1_x  t1_qb vdd  vdd sky130_fd_pr__pfet_01v8 w=1.0  l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58   $ two-high stack must precharge t1_a within half a period
xp1b t1_a  clk   t1_x vdd sky130_fd_pr__pfet_01v8 w=1.0  l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58   $ same as xp1a
xn1a t1_a  t1_qb vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ minimum, t1_a may only fall while clk is high

* precharge stage
xp2  t1_b  clk   vdd  vdd sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88   $ precharges t1_b and one gate
xn2a t1_b  t1_a  t1_y vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88   $ two-high stack, discharges t1_b early in clk high
xn2b t1_y  clk   vss  vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88   $ same as xn2a

* output stage
xp3  t1_qb t1_b  vdd  vdd sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88   $ drives xp1a, xn1a and the buffer
xn3a t1_qb clk   t1_z vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88   $ two-high stack against xp3
xn3b t1_z  t1_b  vss  vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88   $ same as xn3a

* output buffer
xp4  c1    t1_qb vdd  vdd sky130_fd_pr__pfet_01v8 w=1.0  l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58   $ drives the four clock gates of stage 2
xn4  c1    t1_qb vss  vss sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58   $ half of xp4 for equal edges

* ----------------------------------------------------------------------------
* TSPC stage 2, c1 to c2
* ----------------------------------------------------------------------------

* input stage
xp5a t2_x  t2_qb vdd  vdd sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88   $ half rate, smaller than stage 1
xp5b t2_a  c1    t2_x vdd sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88   $ same as xp5a
xn5a t2_a  t2_qb vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ minimum

* precharge stage
xp6  t2_b  c1    vdd  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ minimum, half rate
xn6a t2_b  t2_a  t2_y vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ minimum, half rate
xn6b t2_y  c1    vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ minimum, half rate

* output stage
xp7  t2_qb t2_b  vdd  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ minimum, half rate
xn7a t2_qb c1    t2_z vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ minimum, half rate
xn7b t2_z  t2_b  vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ minimum, half rate

* output buffer
xp8  c2    t2_qb vdd  vdd sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88   $ one flop clock input only
xn8  c2    t2_qb vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ minimum

* ----------------------------------------------------------------------------
* Static stages
* ----------------------------------------------------------------------------

* ripple of kit flops
xff3 c2 q3_n vss vss vdd vdd q3 q3_n sky130_fd_sc_hd__dfxbp_1
xff4 q3 q4_n vss vss vdd vdd q4 q4_n sky130_fd_sc_hd__dfxbp_1
xff5 q4 q5_n vss vss vdd vdd q5 q5_n sky130_fd_sc_hd__dfxbp_1

* output driver
xout q5 vss vss vdd vdd div sky130_fd_sc_hd__buf_2

* ----------------------------------------------------------------------------
* Estimated wire loads
* ----------------------------------------------------------------------------

* Taken as 0.1 fF/um of local li1 and met1 over the lengths of a compact
* placement, with the TSPC devices in one row of about 10 um.
cw_clk  clk   vss 2f      $ 20 um from the block edge to the four clock gates of stage 1
cw_t1a  t1_a  vss 0.5f    $ 5 um inside the cell
cw_t1b  t1_b  vss 0.5f    $ 5 um inside the cell
cw_t1qb t1_qb vss 1f      $ 10 um, feedback runs back to the input stage
cw_c1   c1    vss 2f      $ 20 um to the four clock gates of stage 2
cw_t2a  t2_a  vss 0.5f    $ 5 um inside the cell
cw_t2b  t2_b  vss 0.5f    $ 5 um inside the cell
cw_t2qb t2_qb vss 1f      $ 10 um, feedback runs back to the input stage
cw_c2   c2    vss 2f      $ 20 um to the first standard-cell row
cw_q3   q3    vss 1.5f    $ 15 um, abutting flops
cw_q4   q4    vss 1.5f    $ 15 um, abutting flops
cw_q5   q5    vss 1.5f    $ 15 um to the output buffer

.ends prescaler
