* Known-answer case for bench/measure_phase.inc
* ============================================================================
* measure_phase.sp  Ideal phases with set offsets, for the phase measure
* ============================================================================

* lo[k] and ph[k] are ideal pulses at k x 45 deg plus an offset in degrees.
* The test runner sets the offsets with -D style parameter edits.
.param tring = 2.478191e-9
.param lo_off3 = 0
.param lo_off4 = 0
.param ph_off3 = 0
.param ph_off4 = 0

.subckt ring_nodes anchor
vph0 ph0 anchor pulse(0 1.8 {0*tring/8} 20p 20p {tring/2-20p} {tring})
vph1 ph1 0 pulse(0 1.8 {1*tring/8} 20p 20p {tring/2-20p} {tring})
vph2 ph2 0 pulse(0 1.8 {2*tring/8} 20p 20p {tring/2-20p} {tring})
vph3 ph3 0 pulse(0 1.8 {3*tring/8 + ph_off3*tring/360} 20p 20p {tring/2-20p} {tring})
vph4 ph4 0 pulse(0 1.8 {4*tring/8 + ph_off4*tring/360} 20p 20p {tring/2-20p} {tring})
vph5 ph5 0 pulse(0 1.8 {5*tring/8} 20p 20p {tring/2-20p} {tring})
vph6 ph6 0 pulse(0 1.8 {6*tring/8} 20p 20p {tring/2-20p} {tring})
vph7 ph7 0 pulse(0 1.8 {7*tring/8} 20p 20p {tring/2-20p} {tring})
.ends ring_nodes

xdut anchor ring_nodes
ranchor anchor 0 1k
vlo0 lo0 0 pulse(0 1.8 {0*tring/8} 20p 20p {tring/2-20p} {tring})
vlo1 lo1 0 pulse(0 1.8 {1*tring/8} 20p 20p {tring/2-20p} {tring})
vlo2 lo2 0 pulse(0 1.8 {2*tring/8} 20p 20p {tring/2-20p} {tring})
vlo3 lo3 0 pulse(0 1.8 {3*tring/8 + lo_off3*tring/360} 20p 20p {tring/2-20p} {tring})
vlo4 lo4 0 pulse(0 1.8 {4*tring/8 + lo_off4*tring/360} 20p 20p {tring/2-20p} {tring})
vlo5 lo5 0 pulse(0 1.8 {5*tring/8} 20p 20p {tring/2-20p} {tring})
vlo6 lo6 0 pulse(0 1.8 {6*tring/8} 20p 20p {tring/2-20p} {tring})
vlo7 lo7 0 pulse(0 1.8 {7*tring/8} 20p 20p {tring/2-20p} {tring})

.control
set num_threads=1
tran 1p 100n
let tring  = 2.478191e-9
let from   = 10n
let middle = 0.9
.include ../../bench/measure_phase.inc
.endc

.end
