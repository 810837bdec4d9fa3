* ============================================================================
* harness.inc  Supplies, reference and loads around ilro8
* ============================================================================

* ----------------------------------------------------------------------------
* Parameters
* ----------------------------------------------------------------------------
.param tref     = {1/12.61e6}
.param tref0    = 20n
.param supply0  = 1
.param tsupply  = 0

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
* A supply either sits at vdd or ramps from 0 in 20 ns at tsupply.
vvdda vdda 0 pwl(0 {vdd*supply0} {tsupply+1p} {vdd*supply0} {tsupply+20n} {vdd})
vvddb vddb 0 pwl(0 {vdd*supply0} {tsupply+1p} {vdd*supply0} {tsupply+20n} {vdd})
vvddd vddd 0 pwl(0 {vdd*supply0} {tsupply+1p} {vdd*supply0} {tsupply+20n} {vdd})

* reference current, 10 uA from an off-chip source
iiref vdda iref 10u
rirefshunt iref 0 10meg

* ----------------------------------------------------------------------------
* Reference clock
* ----------------------------------------------------------------------------
vrefsrc refsrc 0 pulse(0 {vdd} {tref0} 100p 100p {tref/2-100p} {tref})
rrefsrc refsrc refin 200
xrefbuf refin 0 0 vddd vddd ref sky130_fd_sc_hd__buf_2

* ----------------------------------------------------------------------------
* Loads
* ----------------------------------------------------------------------------
* PA slices on their own supply, so their current stays out of the core
vpa vddpa 0 {vdd}
xpa0 lo0 vddpa 0 pa_slice
xpa1 lo1 vddpa 0 pa_slice
xpa2 lo2 vddpa 0 pa_slice
xpa3 lo3 vddpa 0 pa_slice
xpa4 lo4 vddpa 0 pa_slice
xpa5 lo5 vddpa 0 pa_slice
xpa6 lo6 vddpa 0 pa_slice
xpa7 lo7 vddpa 0 pa_slice
