* ============================================================================
* starve_dac.sp  10-bit segmented starve-current DAC
* ============================================================================

.subckt starve_dac iref en
+ dac_t0 dac_t1 dac_t2 dac_t3 dac_t4 dac_t5 dac_t6 dac_t7
+ dac_t8 dac_t9 dac_t10 dac_t11 dac_t12 dac_t13 dac_t14
+ dac_b0 dac_b1 dac_b2 dac_b3 dac_b4 dac_b5
+ vbp vbn vdd vss

* ----------------------------------------------------------------------------
* Reference and bias
* ----------------------------------------------------------------------------

* reference mirror
xmnref      iref      iref  vss   vss  sky130_fd_pr__nfet_01v8 w=16     l=4     ad=4.64     as=4.64     pd=32.58    ps=32.58    $ long L, 8:1 against xmnbias
xmnbias     vpb       iref  vss   vss  sky130_fd_pr__nfet_01v8 w=2      l=4     ad=0.58     as=0.58     pd=4.58     ps=4.58     $ about 1.05 uA into the replica

* Self-cascoded replica of one source and its output path. Both stacked devices
* take vpb, so every source drain sits Vsg(L=20) - Vsg(lvt, L=0.5) below vdd,
* about 0.5 V.
xmpbias     vps       vpb   vdd   vdd  sky130_fd_pr__pfet_01v8 w=105.3  l=20    ad=30.54    as=30.54    pd=211.2    ps=211.2    $ unit L, W trimmed for ILSB = 10 nA at tt
xmpcas      vpb       vpb   vps   vdd  sky130_fd_pr__pfet_01v8_lvt w=10     l=0.5   ad=2.9      as=2.9      pd=20.58    ps=20.58    $ same density as xmpocas at mid code

* ----------------------------------------------------------------------------
* Current sources
* ----------------------------------------------------------------------------

* fixed part, 2046 LSB
xmpi0       mid       vpb   vdd   vdd  sky130_fd_pr__pfet_01v8 w=378.8  l=4     ad=109.9    as=109.9    pd=758.2    ps=758.2    $ L=4 for area, W trimmed to 2046 LSB at tt

* thermometer units, 64 LSB
xmpt0       st0       vpb   vdd   vdd  sky130_fd_pr__pfet_01v8 w=64     l=20    ad=18.56    as=18.56    pd=128.6    ps=128.6    $ 1280 um2, sets the carry-step sigma
xmpt1       st1       vpb   vdd   vdd  sky130_fd_pr__pfet_01v8 w=64     l=20    ad=18.56    as=18.56    pd=128.6    ps=128.6    $ matched to xmpt0
xmpt2       st2       vpb   vdd   vdd  sky130_fd_pr__pfet_01v8 w=64     l=20    ad=18.56    as=18.56    pd=128.6    ps=128.6    $ matched to xmpt0
xmpt3       st3       vpb   vdd   vdd  sky130_fd_pr__pfet_01v8 w=64     l=20    ad=18.56    as=18.56    pd=128.6    ps=128.6    $ matched to xmpt0
xmpt4       st4       vpb   vdd   vdd  sky130_fd_pr__pfet_01v8 w=64     l=20    ad=18.56    as=18.56    pd=128.6    ps=128.6    $ matched to xmpt0
xmpt5       st5       vpb   vdd   vdd  sky130_fd_pr__pfet_01v8 w=64     l=20    ad=18.56    as=18.56    pd=128.6    ps=128.6    $ matched to xmpt0
xmpt6       st6       vpb   vdd   vdd  sky130_fd_pr__pfet_01v8 w=64     l=20    ad=18.56    as=18.56    pd=128.6    ps=128.6    $ matched to xmpt0
xmpt7       st7       vpb   vdd   vdd  sky130_fd_pr__pfet_01v8 w=64     l=20    ad=18.56    as=18.56    pd=128.6    ps=128.6    $ matched to xmpt0
xmpt8       st8       vpb   vdd   vdd  sky130_fd_pr__pfet_01v8 w=64     l=20    ad=18.56    as=18.56    pd=128.6    ps=128.6    $ matched to xmpt0
xmpt9       st9       vpb   vdd   vdd  sky130_fd_pr__pfet_01v8 w=64     l=20    ad=18.56    as=18.56    pd=128.6    ps=128.6    $ matched to xmpt0
xmpt10      st10      vpb   vdd   vdd  sky130_fd_pr__pfet_01v8 w=64     l=20    ad=18.56    as=18.56    pd=128.6    ps=128.6    $ matched to xmpt0
xmpt11      st11      vpb   vdd   vdd  sky130_fd_pr__pfet_01v8 w=64     l=20    ad=18.56    as=18.56    pd=128.6    ps=128.6    $ matched to xmpt0
xmpt12      st12      vpb   vdd   vdd  sky130_fd_pr__pfet_01v8 w=64     l=20    ad=18.56    as=18.56    pd=128.6    ps=128.6    $ matched to xmpt0
xmpt13      st13      vpb   vdd   vdd  sky130_fd_pr__pfet_01v8 w=64     l=20    ad=18.56    as=18.56    pd=128.6    ps=128.6    $ matched to xmpt0
xmpt14      st14      vpb   vdd   vdd  sky130_fd_pr__pfet_01v8 w=64     l=20    ad=18.56    as=18.56    pd=128.6    ps=128.6    $ matched to xmpt0

* Binary cells. Widths below 8 um are trimmed for the narrow-width Vth shift,
* which triples the current per um at W=1. b0 and b1 are series pairs because
* a single L=20 device at minimum width still carries 2.4 LSB. b1 is trimmed
* 0.4 LSB low so that b0 + b1 is 3 LSB and the major carries stay exact.
xmpb0       sb0x      vpb   vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.55   l=20    ad=0.1595   as=0.1595   pd=1.68     ps=1.68     $ 0.55 um, the 0.42 um bin fails at ss
xmpb0s      sb0       vpb   sb0x  vdd  sky130_fd_pr__pfet_01v8 w=0.55   l=20    ad=0.1595   as=0.1595   pd=1.68     ps=1.68     $ series half of b0
xmpb1       sb1x      vpb   vdd   vdd  sky130_fd_pr__pfet_01v8 w=1.4    l=20    ad=0.406    as=0.406    pd=3.38     ps=3.38     $ pair gives 1.6 LSB
xmpb1s      sb1       vpb   sb1x  vdd  sky130_fd_pr__pfet_01v8 w=1.4    l=20    ad=0.406    as=0.406    pd=3.38     ps=3.38     $ series half of b1
xmpb2       sb2       vpb   vdd   vdd  sky130_fd_pr__pfet_01v8 w=2.1    l=20    ad=0.609    as=0.609    pd=4.78     ps=4.78     $ 4 LSB, same L as the units
xmpb3       sb3       vpb   vdd   vdd  sky130_fd_pr__pfet_01v8 w=7.2    l=20    ad=2.088    as=2.088    pd=14.98    ps=14.98    $ 8 LSB, same L as the units
xmpb4       sb4       vpb   vdd   vdd  sky130_fd_pr__pfet_01v8 w=15.3   l=20    ad=4.437    as=4.437    pd=31.18    ps=31.18    $ 16 LSB, same L as the units
xmpb5       sb5       vpb   vdd   vdd  sky130_fd_pr__pfet_01v8 w=31.55  l=20    ad=9.149    as=9.149    pd=63.68    ps=63.68    $ 32 LSB, same L as the units

* ----------------------------------------------------------------------------
* Steering switches
* ----------------------------------------------------------------------------

* complements
xinvt0      dac_t0    vss   vss   vdd  vdd  dac_tb0   sky130_fd_sc_hd__inv_1
xinvt1      dac_t1    vss   vss   vdd  vdd  dac_tb1   sky130_fd_sc_hd__inv_1
xinvt2      dac_t2    vss   vss   vdd  vdd  dac_tb2   sky130_fd_sc_hd__inv_1
xinvt3      dac_t3    vss   vss   vdd  vdd  dac_tb3   sky130_fd_sc_hd__inv_1
xinvt4      dac_t4    vss   vss   vdd  vdd  dac_tb4   sky130_fd_sc_hd__inv_1
xinvt5      dac_t5    vss   vss   vdd  vdd  dac_tb5   sky130_fd_sc_hd__inv_1
xinvt6      dac_t6    vss   vss   vdd  vdd  dac_tb6   sky130_fd_sc_hd__inv_1
xinvt7      dac_t7    vss   vss   vdd  vdd  dac_tb7   sky130_fd_sc_hd__inv_1
xinvt8      dac_t8    vss   vss   vdd  vdd  dac_tb8   sky130_fd_sc_hd__inv_1
xinvt9      dac_t9    vss   vss   vdd  vdd  dac_tb9   sky130_fd_sc_hd__inv_1
xinvt10     dac_t10   vss   vss   vdd  vdd  dac_tb10  sky130_fd_sc_hd__inv_1
xinvt11     dac_t11   vss   vss   vdd  vdd  dac_tb11  sky130_fd_sc_hd__inv_1
xinvt12     dac_t12   vss   vss   vdd  vdd  dac_tb12  sky130_fd_sc_hd__inv_1
xinvt13     dac_t13   vss   vss   vdd  vdd  dac_tb13  sky130_fd_sc_hd__inv_1
xinvt14     dac_t14   vss   vss   vdd  vdd  dac_tb14  sky130_fd_sc_hd__inv_1
xinvb0      dac_b0    vss   vss   vdd  vdd  dac_bb0   sky130_fd_sc_hd__inv_1
xinvb1      dac_b1    vss   vss   vdd  vdd  dac_bb1   sky130_fd_sc_hd__inv_1
xinvb2      dac_b2    vss   vss   vdd  vdd  dac_bb2   sky130_fd_sc_hd__inv_1
xinvb3      dac_b3    vss   vss   vdd  vdd  dac_bb3   sky130_fd_sc_hd__inv_1
xinvb4      dac_b4    vss   vss   vdd  vdd  dac_bb4   sky130_fd_sc_hd__inv_1
xinvb5      dac_b5    vss   vss   vdd  vdd  dac_bb5   sky130_fd_sc_hd__inv_1

* switch pairs, output side to mid and dump side to dump
xmpot0      mid       dac_tb0 st0   vdd  sky130_fd_pr__pfet_01v8 w=0.5    l=0.15  ad=0.145    as=0.145    pd=1.58     ps=1.58     $ triode, drop under 20 mV
xmpdt0      dump      dac_t0 st0   vdd  sky130_fd_pr__pfet_01v8 w=0.5    l=0.15  ad=0.145    as=0.145    pd=1.58     ps=1.58     $ as output side
xmpot1      mid       dac_tb1 st1   vdd  sky130_fd_pr__pfet_01v8 w=0.5    l=0.15  ad=0.145    as=0.145    pd=1.58     ps=1.58     $ triode, drop under 20 mV
xmpdt1      dump      dac_t1 st1   vdd  sky130_fd_pr__pfet_01v8 w=0.5    l=0.15  ad=0.145    as=0.145    pd=1.58     ps=1.58     $ as output side
xmpot2      mid       dac_tb2 st2   vdd  sky130_fd_pr__pfet_01v8 w=0.5    l=0.15  ad=0.145    as=0.145    pd=1.58     ps=1.58     $ triode, drop under 20 mV
xmpdt2      dump      dac_t2 st2   vdd  sky130_fd_pr__pfet_01v8 w=0.5    l=0.15  ad=0.145    as=0.145    pd=1.58     ps=1.58     $ as output side
xmpot3      mid       dac_tb3 st3   vdd  sky130_fd_pr__pfet_01v8 w=0.5    l=0.15  ad=0.145    as=0.145    pd=1.58     ps=1.58     $ triode, drop under 20 mV
xmpdt3      dump      dac_t3 st3   vdd  sky130_fd_pr__pfet_01v8 w=0.5    l=0.15  ad=0.145    as=0.145    pd=1.58     ps=1.58     $ as output side
xmpot4      mid       dac_tb4 st4   vdd  sky130_fd_pr__pfet_01v8 w=0.5    l=0.15  ad=0.145    as=0.145    pd=1.58     ps=1.58     $ triode, drop under 20 mV
xmpdt4      dump      dac_t4 st4   vdd  sky130_fd_pr__pfet_01v8 w=0.5    l=0.15  ad=0.145    as=0.145    pd=1.58     ps=1.58     $ as output side
xmpot5      mid       dac_tb5 st5   vdd  sky130_fd_pr__pfet_01v8 w=0.5    l=0.15  ad=0.145    as=0.145    pd=1.58     ps=1.58     $ triode, drop under 20 mV
xmpdt5      dump      dac_t5 st5   vdd  sky130_fd_pr__pfet_01v8 w=0.5    l=0.15  ad=0.145    as=0.145    pd=1.58     ps=1.58     $ as output side
xmpot6      mid       dac_tb6 st6   vdd  sky130_fd_pr__pfet_01v8 w=0.5    l=0.15  ad=0.145    as=0.145    pd=1.58     ps=1.58     $ triode, drop under 20 mV
xmpdt6      dump      dac_t6 st6   vdd  sky130_fd_pr__pfet_01v8 w=0.5    l=0.15  ad=0.145    as=0.145    pd=1.58     ps=1.58     $ as output side
xmpot7      mid       dac_tb7 st7   vdd  sky130_fd_pr__pfet_01v8 w=0.5    l=0.15  ad=0.145    as=0.145    pd=1.58     ps=1.58     $ triode, drop under 20 mV
xmpdt7      dump      dac_t7 st7   vdd  sky130_fd_pr__pfet_01v8 w=0.5    l=0.15  ad=0.145    as=0.145    pd=1.58     ps=1.58     $ as output side
xmpot8      mid       dac_tb8 st8   vdd  sky130_fd_pr__pfet_01v8 w=0.5    l=0.15  ad=0.145    as=0.145    pd=1.58     ps=1.58     $ triode, drop under 20 mV
xmpdt8      dump      dac_t8 st8   vdd  sky130_fd_pr__pfet_01v8 w=0.5    l=0.15  ad=0.145    as=0.145    pd=1.58     ps=1.58     $ as output side
xmpot9      mid       dac_tb9 st9   vdd  sky130_fd_pr__pfet_01v8 w=0.5    l=0.15  ad=0.145    as=0.145    pd=1.58     ps=1.58     $ triode, drop under 20 mV
xmpdt9      dump      dac_t9 st9   vdd  sky130_fd_pr__pfet_01v8 w=0.5    l=0.15  ad=0.145    as=0.145    pd=1.58     ps=1.58     $ as output side
xmpot10     mid       dac_tb10 st10  vdd  sky130_fd_pr__pfet_01v8 w=0.5    l=0.15  ad=0.145    as=0.145    pd=1.58     ps=1.58     $ triode, drop under 20 mV
xmpdt10     dump      dac_t10 st10  vdd  sky130_fd_pr__pfet_01v8 w=0.5    l=0.15  ad=0.145    as=0.145    pd=1.58     ps=1.58     $ as output side
xmpot11     mid       dac_tb11 st11  vdd  sky130_fd_pr__pfet_01v8 w=0.5    l=0.15  ad=0.145    as=0.145    pd=1.58     ps=1.58     $ triode, drop under 20 mV
xmpdt11     dump      dac_t11 st11  vdd  sky130_fd_pr__pfet_01v8 w=0.5    l=0.15  ad=0.145    as=0.145    pd=1.58     ps=1.58     $ as output side
xmpot12     mid       dac_tb12 st12  vdd  sky130_fd_pr__pfet_01v8 w=0.5    l=0.15  ad=0.145    as=0.145    pd=1.58     ps=1.58     $ triode, drop under 20 mV
xmpdt12     dump      dac_t12 st12  vdd  sky130_fd_pr__pfet_01v8 w=0.5    l=0.15  ad=0.145    as=0.145    pd=1.58     ps=1.58     $ as output side
xmpot13     mid       dac_tb13 st13  vdd  sky130_fd_pr__pfet_01v8 w=0.5    l=0.15  ad=0.145    as=0.145    pd=1.58     ps=1.58     $ triode, drop under 20 mV
xmpdt13     dump      dac_t13 st13  vdd  sky130_fd_pr__pfet_01v8 w=0.5    l=0.15  ad=0.145    as=0.145    pd=1.58     ps=1.58     $ as output side
xmpot14     mid       dac_tb14 st14  vdd  sky130_fd_pr__pfet_01v8 w=0.5    l=0.15  ad=0.145    as=0.145    pd=1.58     ps=1.58     $ triode, drop under 20 mV
xmpdt14     dump      dac_t14 st14  vdd  sky130_fd_pr__pfet_01v8 w=0.5    l=0.15  ad=0.145    as=0.145    pd=1.58     ps=1.58     $ as output side
xmpob0      mid       dac_bb0 sb0   vdd  sky130_fd_pr__pfet_01v8 w=0.5    l=0.15  ad=0.145    as=0.145    pd=1.58     ps=1.58     $ minimum, carries at most 0.32 uA
xmpdb0      dump      dac_b0 sb0   vdd  sky130_fd_pr__pfet_01v8 w=0.5    l=0.15  ad=0.145    as=0.145    pd=1.58     ps=1.58     $ as output side
xmpob1      mid       dac_bb1 sb1   vdd  sky130_fd_pr__pfet_01v8 w=0.5    l=0.15  ad=0.145    as=0.145    pd=1.58     ps=1.58     $ minimum, carries at most 0.32 uA
xmpdb1      dump      dac_b1 sb1   vdd  sky130_fd_pr__pfet_01v8 w=0.5    l=0.15  ad=0.145    as=0.145    pd=1.58     ps=1.58     $ as output side
xmpob2      mid       dac_bb2 sb2   vdd  sky130_fd_pr__pfet_01v8 w=0.5    l=0.15  ad=0.145    as=0.145    pd=1.58     ps=1.58     $ minimum, carries at most 0.32 uA
xmpdb2      dump      dac_b2 sb2   vdd  sky130_fd_pr__pfet_01v8 w=0.5    l=0.15  ad=0.145    as=0.145    pd=1.58     ps=1.58     $ as output side
xmpob3      mid       dac_bb3 sb3   vdd  sky130_fd_pr__pfet_01v8 w=0.5    l=0.15  ad=0.145    as=0.145    pd=1.58     ps=1.58     $ minimum, carries at most 0.32 uA
xmpdb3      dump      dac_b3 sb3   vdd  sky130_fd_pr__pfet_01v8 w=0.5    l=0.15  ad=0.145    as=0.145    pd=1.58     ps=1.58     $ as output side
xmpob4      mid       dac_bb4 sb4   vdd  sky130_fd_pr__pfet_01v8 w=0.5    l=0.15  ad=0.145    as=0.145    pd=1.58     ps=1.58     $ minimum, carries at most 0.32 uA
xmpdb4      dump      dac_b4 sb4   vdd  sky130_fd_pr__pfet_01v8 w=0.5    l=0.15  ad=0.145    as=0.145    pd=1.58     ps=1.58     $ as output side
xmpob5      mid       dac_bb5 sb5   vdd  sky130_fd_pr__pfet_01v8 w=0.5    l=0.15  ad=0.145    as=0.145    pd=1.58     ps=1.58     $ minimum, carries at most 0.32 uA
xmpdb5      dump      dac_b5 sb5   vdd  sky130_fd_pr__pfet_01v8 w=0.5    l=0.15  ad=0.145    as=0.145    pd=1.58     ps=1.58     $ as output side

* ----------------------------------------------------------------------------
* Cascodes and output
* ----------------------------------------------------------------------------

xmpocas     vbn       vpb   mid   vdd  sky130_fd_pr__pfet_01v8_lvt w=200    l=0.5   ad=58       as=58       pd=400.6    ps=400.6    $ holds mid at the replica level
xmpdcas     vss       vpb   dump  vdd  sky130_fd_pr__pfet_01v8_lvt w=40     l=0.5   ad=11.6     as=11.6     pd=80.58    ps=80.58    $ keeps dump near mid for small glitches

* diodes for the ring, fixed at 1/8 of the ring starve devices
xmndiode    vbn       vbn   vss   vss  sky130_fd_pr__nfet_01v8 w=1.5    l=0.5   ad=0.435    as=0.435    pd=3.58     ps=3.58     $ ring starve NMOS is W=12 L=0.5
xmnmirror   vbp       vbn   vss   vss  sky130_fd_pr__nfet_01v8 w=1.5    l=0.5   ad=0.435    as=0.435    pd=3.58     ps=3.58     $ 1:1 with xmndiode
xmpdiode    vbp       vbp   vdd   vdd  sky130_fd_pr__pfet_01v8 w=6      l=0.5   ad=1.74     as=1.74     pd=12.58    ps=12.58    $ ring starve PMOS is W=48 L=0.5

* ----------------------------------------------------------------------------
* Sleep
* ----------------------------------------------------------------------------

xinven      en        vss   vss   vdd  vdd  en_b     sky130_fd_sc_hd__inv_1
xmnrefoff   iref      en_b  vss   vss  sky130_fd_pr__nfet_01v8 w=1      l=0.15  ad=0.29     as=0.29     pd=2.58     ps=2.58     $ shunts iref to vss in sleep
xmpbiasoff  vpb       en    vdd   vdd  sky130_fd_pr__pfet_01v8 w=1      l=0.15  ad=0.29     as=0.29     pd=2.58     ps=2.58     $ shuts every source and cascode
xmnvbnoff   vbn       en_b  vss   vss  sky130_fd_pr__nfet_01v8 w=1      l=0.15  ad=0.29     as=0.29     pd=2.58     ps=2.58     $ ring NMOS gates to vss
xmpvbpoff   vbp       en    vdd   vdd  sky130_fd_pr__pfet_01v8 w=1      l=0.15  ad=0.29     as=0.29     pd=2.58     ps=2.58     $ ring PMOS gates to vdd

.ends starve_dac
