Known-answer case for the measure of bench/lock_range.sp
* ============================================================================
* measure_lock_range.sp  Ideal ring pulled by a set share of its drift
* ============================================================================

* lo0 runs at base + gain x code MHz, plus skew in the probe runs only, so
* the probes sit off the frequency that the trim expects. From the first
* reference rise after inj_en every rise pulls the phase back by share of
* the drift of one period: share = 1 holds the lock exactly, a smaller share
* slips at a known correction. kick is a start-up error that decays with
* tau, and lo0 stops at stop. The test runner replaces the parameters and
* puts the control section of the bench after the netlist.
.param base  = 350
.param gain  = 0.1
.param skew  = 0
.param share = 1
.param kick  = 0
.param tau   = 30n
.param stop  = 1

.param tref  = {1/12.61e6}
.param tref0 = 20n
.param injon = 0
.param tinj  = 0
.param code  = 512
.param fhz   = {(base + gain*code + skew*injon)*1e6}
.param pull  = {share*(fhz*tref - 32)}

blo0 lo0 0 v = time < {stop} ? 0.9 + 0.9*sin(2*pi*({fhz}*time
+ + {kick*1e6*tau}*(1 - exp(-time/{tau}))
+ - {injon*pull}*max(0, floor((time - {tref0})/{tref}) - floor(({tinj} - {tref0})/{tref})))) : 0
rlo0 lo0 0 1meg

.end
