* ============================================================================
* code.inc  Static DAC code drivers
* ============================================================================

.param code = 512

* Each bit is a level behind 1 kohm, the output resistance of a small driver.
vt0  tsrc0  0 {vdd*min(1, max(0, floor(code/64) - 0))}
rt0  tsrc0  dac_t0 1k
vt1  tsrc1  0 {vdd*min(1, max(0, floor(code/64) - 1))}
rt1  tsrc1  dac_t1 1k
vt2  tsrc2  0 {vdd*min(1, max(0, floor(code/64) - 2))}
rt2  tsrc2  dac_t2 1k
vt3  tsrc3  0 {vdd*min(1, max(0, floor(code/64) - 3))}
rt3  tsrc3  dac_t3 1k
vt4  tsrc4  0 {vdd*min(1, max(0, floor(code/64) - 4))}
rt4  tsrc4  dac_t4 1k
vt5  tsrc5  0 {vdd*min(1, max(0, floor(code/64) - 5))}
rt5  tsrc5  dac_t5 1k
vt6  tsrc6  0 {vdd*min(1, max(0, floor(code/64) - 6))}
rt6  tsrc6  dac_t6 1k
vt7  tsrc7  0 {vdd*min(1, max(0, floor(code/64) - 7))}
rt7  tsrc7  dac_t7 1k
vt8  tsrc8  0 {vdd*min(1, max(0, floor(code/64) - 8))}
rt8  tsrc8  dac_t8 1k
vt9  tsrc9  0 {vdd*min(1, max(0, floor(code/64) - 9))}
rt9  tsrc9  dac_t9 1k
vt10 tsrc10 0 {vdd*min(1, max(0, floor(code/64) - 10))}
rt10 tsrc10 dac_t10 1k
vt11 tsrc11 0 {vdd*min(1, max(0, floor(code/64) - 11))}
rt11 tsrc11 dac_t11 1k
vt12 tsrc12 0 {vdd*min(1, max(0, floor(code/64) - 12))}
rt12 tsrc12 dac_t12 1k
vt13 tsrc13 0 {vdd*min(1, max(0, floor(code/64) - 13))}
rt13 tsrc13 dac_t13 1k
vt14 tsrc14 0 {vdd*min(1, max(0, floor(code/64) - 14))}
rt14 tsrc14 dac_t14 1k
vb0  bsrc0  0 {vdd*(floor(code/1) - 2*floor(code/2))}
rb0  bsrc0  dac_b0 1k
vb1  bsrc1  0 {vdd*(floor(code/2) - 2*floor(code/4))}
rb1  bsrc1  dac_b1 1k
vb2  bsrc2  0 {vdd*(floor(code/4) - 2*floor(code/8))}
rb2  bsrc2  dac_b2 1k
vb3  bsrc3  0 {vdd*(floor(code/8) - 2*floor(code/16))}
rb3  bsrc3  dac_b3 1k
vb4  bsrc4  0 {vdd*(floor(code/16) - 2*floor(code/32))}
rb4  bsrc4  dac_b4 1k
vb5  bsrc5  0 {vdd*(floor(code/32) - 2*floor(code/64))}
rb5  bsrc5  dac_b5 1k
