* ilro8 delay-cell output noise at the switching point
* ============================================================================
* noise.sp  Delay-cell output noise at mid-swing
* ============================================================================

* ----------------------------------------------------------------------------
* Include
* ----------------------------------------------------------------------------
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../ip/delay_cell.sp
.include ../ip/phase_net.sp
.include ../ip/phase_buffer.sp
.include ../ip/starve_dac.sp
.include ../ip/tap_dummy.sp
.include pa_slice.sp

* ----------------------------------------------------------------------------
* Parameters
* ----------------------------------------------------------------------------
.param vdd     = 1.8
.option temp  = 27
.param code    = 460
.param vin     = 0.9
.param vbias_p = 0.9
.param vbias_n = 0.9
.param probe   = 0

* KLU breaks .noise
.option sparse

* 36.7 to 37.3 fF of wiring on each phase node in the ring core's extraction
.param cwire = 37f

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
vvdda vdda 0 {vdd}
vvddb vddb 0 {vdd}
vvddd vddd 0 {vdd}
vpa   vddpa 0 {vdd}

* The cell under test has its own supply, so its starve current can be read.
vcell vddcell 0 {vdd}

* ----------------------------------------------------------------------------
* Bias from the DAC at the lock code
* ----------------------------------------------------------------------------
iiref vdda iref 10u
rirefshunt iref 0 10meg
ven ensrc 0 {vdd}
ren ensrc en 1k
.include code.inc
xdac iref en dac_t0 dac_t1 dac_t2 dac_t3 dac_t4 dac_t5 dac_t6 dac_t7 dac_t8
+ dac_t9 dac_t10 dac_t11 dac_t12 dac_t13 dac_t14
+ dac_b0 dac_b1 dac_b2 dac_b3 dac_b4 dac_b5 vbpdac vbndac vdda 0 starve_dac
cwbp vbpdac 0 15f
cwbn vbndac 0 15f

* The cells take the DAC's operating point through quiet sources, so the
* estimate holds the cell's own noise only. Bias noise is common to all four
* cells and is not in it.
vbp vbp 0 {vbias_p}
vbn vbn 0 {vbias_n}

* ----------------------------------------------------------------------------
* Cell under test and its loads
* ----------------------------------------------------------------------------
* Cell 1 of the ring at the instant ph1 rises through mid-supply: ph0 leads
* and is high, ph2 to ph4 lag and are low, ph6 and ph7 are high. Both inputs
* sit at the trip point found by the dc sweep below.
vin in 0 dc {vin} ac 1
xcell in in ph1 ph5 vbp vbn vdda 0 0 vdda vddcell 0 delay_cell

* next cell, its outputs held with ph2 and ph6
xnext ph1 ph5 ph2 ph6 vbp vbn vdda 0 0 vdda vdda 0 delay_cell

* neighbour levels
vph0 ph0 0 {vdd}
vph2 ph2 0 0
vph3 ph3 0 0
vph4 ph4 0 0
vph6 ph6 0 {vdd}
vph7 ph7 0 {vdd}
xnet ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 0 phase_net

cw1 ph1 0 {cwire}
cw5 ph5 0 {cwire}

* phase buffers, PA slices and tap loads
xbuf1 ph1 lo1 tap1 vddb 0 phase_buffer
xbuf5 ph5 lo5 tap5 vddb 0 phase_buffer
xpa1  lo1 vddpa 0 pa_slice
xpa5  lo5 vddpa 0 pa_slice
xtap1 tap1 vddd 0 tap_dummy
xtap5 tap5 vddd 0 tap_dummy

* AC probe for the node impedance, zero during .noise
iprobe 0 ph1 dc 0 ac {probe}

* ----------------------------------------------------------------------------
* Poly resistor noise check
* ----------------------------------------------------------------------------
* One network resistor alone between a quiet source and a node fed by a
* 1 uA test current. Its output noise must be 4kTR.
vchkin chkin 0 dc 0 ac 1
ichk 0 chk 1u
xrchk chk chkin 0 sky130_fd_pr__res_high_po_1p41 l=37.8

* ----------------------------------------------------------------------------
* Control
* ----------------------------------------------------------------------------
* The spectra go to three files in the working folder, which
* tools/phase_noise.py reads with the figures printed here.
.control
set num_threads=1
set code = 460
set celsius = 27
alterparam code = $code
reset

* DAC operating point at the lock code
op
let vbp_dac = v(vbpdac)
let vbn_dac = v(vbndac)
let vdd_set = v(vdda)
echo "vdd_v = $&vdd_set"
echo "celsius = $celsius"
echo "code = $code"
echo "vbp_v = $&vbp_dac"
echo "vbn_v = $&vbn_dac"
set vbp_dac = $&vbp_dac
set vbn_dac = $&vbn_dac
alterparam vbias_p = $vbp_dac
alterparam vbias_n = $vbn_dac
reset

* trip point, from a 1 mV sweep of both inputs
let middle = vdd_set/2
set middle = $&middle
dc vin 0.2 1.6 1m
let vtrip = 0
meas dc vtrip when v(ph1)=$middle fall=1
if vtrip lt 0.2
  echo "trip point not found"
  quit 1
end
echo "vtrip_v = $&vtrip"
set vtrip = $&vtrip
alterparam vin = $vtrip
reset

* operating point at the trip point
op
let v_ph1 = v(ph1)
let v_ph5 = v(ph5)
let i_cell = -i(vcell)*1e6
let r_chk = v(chk)/1u
echo "ph1_v = $&v_ph1"
echo "ph5_v = $&v_ph5"
echo "cell_current_ua = $&i_cell"
echo "poly_r_ohm = $&r_chk"

* noise at the switching node, total and from the network resistors
noise v(ph1) vin dec 20 1k 10g 1
setplot previous
let network = 0*frequency
let network = network + onoise_r.xnet.xr0.x0.rbody^2 + onoise_r.xnet.xr0.x0.rhead^2
let network = network + onoise_r.xnet.xr1.x0.rbody^2 + onoise_r.xnet.xr1.x0.rhead^2
let network = network + onoise_r.xnet.xr2.x0.rbody^2 + onoise_r.xnet.xr2.x0.rhead^2
let network = network + onoise_r.xnet.xr3.x0.rbody^2 + onoise_r.xnet.xr3.x0.rhead^2
let network = network + onoise_r.xnet.xr4.x0.rbody^2 + onoise_r.xnet.xr4.x0.rhead^2
let network = network + onoise_r.xnet.xr5.x0.rbody^2 + onoise_r.xnet.xr5.x0.rhead^2
let network = network + onoise_r.xnet.xr6.x0.rbody^2 + onoise_r.xnet.xr6.x0.rhead^2
let network = network + onoise_r.xnet.xr7.x0.rbody^2 + onoise_r.xnet.xr7.x0.rhead^2
let network = sqrt(network)
wrdata noise_node.txt onoise_spectrum network

* lone poly resistor
noise v(chk) vchkin dec 10 1k 10g
setplot previous
wrdata noise_poly.txt onoise_spectrum

* node impedance with a 1 A AC probe
alter vin acmag = 0
alter iprobe acmag = 1
ac dec 20 1k 10g
let zreal = real(v(ph1))
let zimag = imag(v(ph1))
wrdata impedance.txt zreal zimag

rusage everything
.endc

.end
