* ============================================================================
* controls.inc  Enable and injection drivers
* ============================================================================

.param en0   = 1
.param ten   = 0
.param injon = 0
.param tinj  = 0

* en and inj_en step once, at ten and tinj, through kit buffers
ven ensrc 0 pwl(0 {vdd*en0} {ten+1p} {vdd*en0} {ten+101p} {vdd})
ren ensrc enin 200
xenbuf enin 0 0 vddd vddd en sky130_fd_sc_hd__buf_2

vinj injsrc 0 pwl(0 0 {tinj+1p} 0 {tinj+101p} {vdd*injon})
rinj injsrc injin 200
xinjbuf injin 0 0 vddd vddd inj_en sky130_fd_sc_hd__buf_2
