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
* The diode is eight copies of the output device, so the 1:8 ratio holds
* over corners. One W=16 device read 7 % off the ratio at ss and ff through
* its narrow-width effect. Each device is a stack of two W=4 L=16, a W/L of
* 1/8 at four times the area of the former W=2 L=16, since the kit's models
* end at L=20. Diode and output use the same stack, so the upper device's
* body effect cancels in the ratio. iref keeps flowing through the diode in
* sleep, so its 1150 um2 of gate is never recharged at wake.
xmnref0a    iref     iref     stack0   vss   sky130_fd_pr__nfet_01v8     w=4       l=16    ad=1.16     as=1.16     pd=8.58     ps=8.58     $ upper half, 1.25 uA
xmnref0b    stack0   iref     vss      vss   sky130_fd_pr__nfet_01v8     w=4       l=16    ad=1.16     as=1.16     pd=8.58     ps=8.58     $ lower half
xmnref1a    iref     iref     stack1   vss   sky130_fd_pr__nfet_01v8     w=4       l=16    ad=1.16     as=1.16     pd=8.58     ps=8.58     $ as xmnref0a
xmnref1b    stack1   iref     vss      vss   sky130_fd_pr__nfet_01v8     w=4       l=16    ad=1.16     as=1.16     pd=8.58     ps=8.58     $ as xmnref0b
xmnref2a    iref     iref     stack2   vss   sky130_fd_pr__nfet_01v8     w=4       l=16    ad=1.16     as=1.16     pd=8.58     ps=8.58     $ as xmnref0a
xmnref2b    stack2   iref     vss      vss   sky130_fd_pr__nfet_01v8     w=4       l=16    ad=1.16     as=1.16     pd=8.58     ps=8.58     $ as xmnref0b
xmnref3a    iref     iref     stack3   vss   sky130_fd_pr__nfet_01v8     w=4       l=16    ad=1.16     as=1.16     pd=8.58     ps=8.58     $ as xmnref0a
xmnref3b    stack3   iref     vss      vss   sky130_fd_pr__nfet_01v8     w=4       l=16    ad=1.16     as=1.16     pd=8.58     ps=8.58     $ as xmnref0b
xmnref4a    iref     iref     stack4   vss   sky130_fd_pr__nfet_01v8     w=4       l=16    ad=1.16     as=1.16     pd=8.58     ps=8.58     $ as xmnref0a
xmnref4b    stack4   iref     vss      vss   sky130_fd_pr__nfet_01v8     w=4       l=16    ad=1.16     as=1.16     pd=8.58     ps=8.58     $ as xmnref0b
xmnref5a    iref     iref     stack5   vss   sky130_fd_pr__nfet_01v8     w=4       l=16    ad=1.16     as=1.16     pd=8.58     ps=8.58     $ as xmnref0a
xmnref5b    stack5   iref     vss      vss   sky130_fd_pr__nfet_01v8     w=4       l=16    ad=1.16     as=1.16     pd=8.58     ps=8.58     $ as xmnref0b
xmnref6a    iref     iref     stack6   vss   sky130_fd_pr__nfet_01v8     w=4       l=16    ad=1.16     as=1.16     pd=8.58     ps=8.58     $ as xmnref0a
xmnref6b    stack6   iref     vss      vss   sky130_fd_pr__nfet_01v8     w=4       l=16    ad=1.16     as=1.16     pd=8.58     ps=8.58     $ as xmnref0b
xmnref7a    iref     iref     stack7   vss   sky130_fd_pr__nfet_01v8     w=4       l=16    ad=1.16     as=1.16     pd=8.58     ps=8.58     $ as xmnref0a
xmnref7b    stack7   iref     vss      vss   sky130_fd_pr__nfet_01v8     w=4       l=16    ad=1.16     as=1.16     pd=8.58     ps=8.58     $ as xmnref0b
xmnrepa     vrep     iref     repstack vss   sky130_fd_pr__nfet_01v8     w=4       l=16    ad=1.16     as=1.16     pd=8.58     ps=8.58     $ 1:8, 1.25 uA into the replica
xmnrepb     repstack iref     vss      vss   sky130_fd_pr__nfet_01v8     w=4       l=16    ad=1.16     as=1.16     pd=8.58     ps=8.58     $ as xmnref0b
xmnpull     vpb      iref     vss      vss   sky130_fd_pr__nfet_01v8     w=7       l=4     ad=2.03     as=2.03     pd=14.58    ps=14.58    $ about 17 uA follower bias, short L to stay saturated at vpb = 0.28 V (ss)

* replica of four source devices
xmprep0     vrep     vpb      vdds     vdd   sky130_fd_pr__pfet_01v8     w=2       l=20    ad=0.58     as=0.58     pd=4.58     ps=4.58     $ same device as the sources, ILSB = 10 nA
xmprep1     vrep     vpb      vdds     vdd   sky130_fd_pr__pfet_01v8     w=2       l=20    ad=0.58     as=0.58     pd=4.58     ps=4.58     $ as xmprep0
xmprep2     vrep     vpb      vdds     vdd   sky130_fd_pr__pfet_01v8     w=2       l=20    ad=0.58     as=0.58     pd=4.58     ps=4.58     $ as xmprep0
xmprep3     vrep     vpb      vdds     vdd   sky130_fd_pr__pfet_01v8     w=2       l=20    ad=0.58     as=0.58     pd=4.58     ps=4.58     $ as xmprep0
xmprephead  vdds     en_b     vdd      vdd   sky130_fd_pr__pfet_01v8     w=1       l=0.15  ad=0.29     as=0.29     pd=2.58     ps=2.58     $ replica off in sleep, drop under 1 mV

* The follower drives the source gate line (about 12 pF) so that the replica
* only has to steer it. xrzero puts a zero in the compensation, which keeps
* xccomp small enough for a fast wake without ringing.
xmnfol      vdd      vrep     vpb      vss   sky130_fd_pr__nfet_01v8_lvt w=10      l=0.5   ad=2.9      as=2.9      pd=20.58    ps=20.58    $ lvt for headroom at ss, near weak inversion
xmpclamp    vss      vrep     vpb      vpb   sky130_fd_pr__pfet_01v8_lvt w=4       l=0.35  ad=1.16     as=1.16     pd=8.58     ps=8.58     $ own well, pulls vpb down when vdd ramps with en high
xrzero      vrep     vcomp    vss      sky130_fd_pr__res_high_po_0p35 l=40    $ left-half-plane zero near 1.4 MHz
xccomp      vcomp    vss               sky130_fd_pr__cap_mim_m3_1  w=16      l=16    $ about 0.5 pF, 52 deg of margin at ff

* ----------------------------------------------------------------------------
* Current sources
* ----------------------------------------------------------------------------

* gate line wire, about 300 um of met1 along the source array at 0.1 fF/um
cwpb vpb vss 30f

* fixed part, 1659 LSB here and 64 LSB from the binary split
xmpi0       sum      vpb      vdd      vdd   sky130_fd_pr__pfet_01v8     w=53.85   l=8     ad=15.62    as=15.62    pd=108.28   ps=108.28   $ four times the area of W=26.3 L=4, W trimmed to 1659 LSB at tt

* Every other source is built from one device, W=2 L=20, at about 0.3 V of
* overdrive, so the binary weights track the unit at every corner. A unit is
* two such devices in parallel, each with its own mismatch draw.
xmpt0a      st0      vpb      vdd      vdd   sky130_fd_pr__pfet_01v8     w=2       l=20    ad=0.58     as=0.58     pd=4.58     ps=4.58     $ half unit, 0.4 % sigma per unit
xmpt0b      st0      vpb      vdd      vdd   sky130_fd_pr__pfet_01v8     w=2       l=20    ad=0.58     as=0.58     pd=4.58     ps=4.58     $ half unit
xmpt1a      st1      vpb      vdd      vdd   sky130_fd_pr__pfet_01v8     w=2       l=20    ad=0.58     as=0.58     pd=4.58     ps=4.58     $ half unit
xmpt1b      st1      vpb      vdd      vdd   sky130_fd_pr__pfet_01v8     w=2       l=20    ad=0.58     as=0.58     pd=4.58     ps=4.58     $ half unit
xmpt2a      st2      vpb      vdd      vdd   sky130_fd_pr__pfet_01v8     w=2       l=20    ad=0.58     as=0.58     pd=4.58     ps=4.58     $ half unit
xmpt2b      st2      vpb      vdd      vdd   sky130_fd_pr__pfet_01v8     w=2       l=20    ad=0.58     as=0.58     pd=4.58     ps=4.58     $ half unit
xmpt3a      st3      vpb      vdd      vdd   sky130_fd_pr__pfet_01v8     w=2       l=20    ad=0.58     as=0.58     pd=4.58     ps=4.58     $ half unit
xmpt3b      st3      vpb      vdd      vdd   sky130_fd_pr__pfet_01v8     w=2       l=20    ad=0.58     as=0.58     pd=4.58     ps=4.58     $ half unit
xmpt4a      st4      vpb      vdd      vdd   sky130_fd_pr__pfet_01v8     w=2       l=20    ad=0.58     as=0.58     pd=4.58     ps=4.58     $ half unit
xmpt4b      st4      vpb      vdd      vdd   sky130_fd_pr__pfet_01v8     w=2       l=20    ad=0.58     as=0.58     pd=4.58     ps=4.58     $ half unit
xmpt5a      st5      vpb      vdd      vdd   sky130_fd_pr__pfet_01v8     w=2       l=20    ad=0.58     as=0.58     pd=4.58     ps=4.58     $ half unit
xmpt5b      st5      vpb      vdd      vdd   sky130_fd_pr__pfet_01v8     w=2       l=20    ad=0.58     as=0.58     pd=4.58     ps=4.58     $ half unit
xmpt6a      st6      vpb      vdd      vdd   sky130_fd_pr__pfet_01v8     w=2       l=20    ad=0.58     as=0.58     pd=4.58     ps=4.58     $ half unit
xmpt6b      st6      vpb      vdd      vdd   sky130_fd_pr__pfet_01v8     w=2       l=20    ad=0.58     as=0.58     pd=4.58     ps=4.58     $ half unit
xmpt7a      st7      vpb      vdd      vdd   sky130_fd_pr__pfet_01v8     w=2       l=20    ad=0.58     as=0.58     pd=4.58     ps=4.58     $ half unit
xmpt7b      st7      vpb      vdd      vdd   sky130_fd_pr__pfet_01v8     w=2       l=20    ad=0.58     as=0.58     pd=4.58     ps=4.58     $ half unit
xmpt8a      st8      vpb      vdd      vdd   sky130_fd_pr__pfet_01v8     w=2       l=20    ad=0.58     as=0.58     pd=4.58     ps=4.58     $ half unit
xmpt8b      st8      vpb      vdd      vdd   sky130_fd_pr__pfet_01v8     w=2       l=20    ad=0.58     as=0.58     pd=4.58     ps=4.58     $ half unit
xmpt9a      st9      vpb      vdd      vdd   sky130_fd_pr__pfet_01v8     w=2       l=20    ad=0.58     as=0.58     pd=4.58     ps=4.58     $ half unit
xmpt9b      st9      vpb      vdd      vdd   sky130_fd_pr__pfet_01v8     w=2       l=20    ad=0.58     as=0.58     pd=4.58     ps=4.58     $ half unit
xmpt10a     st10     vpb      vdd      vdd   sky130_fd_pr__pfet_01v8     w=2       l=20    ad=0.58     as=0.58     pd=4.58     ps=4.58     $ half unit
xmpt10b     st10     vpb      vdd      vdd   sky130_fd_pr__pfet_01v8     w=2       l=20    ad=0.58     as=0.58     pd=4.58     ps=4.58     $ half unit
xmpt11a     st11     vpb      vdd      vdd   sky130_fd_pr__pfet_01v8     w=2       l=20    ad=0.58     as=0.58     pd=4.58     ps=4.58     $ half unit
xmpt11b     st11     vpb      vdd      vdd   sky130_fd_pr__pfet_01v8     w=2       l=20    ad=0.58     as=0.58     pd=4.58     ps=4.58     $ half unit
xmpt12a     st12     vpb      vdd      vdd   sky130_fd_pr__pfet_01v8     w=2       l=20    ad=0.58     as=0.58     pd=4.58     ps=4.58     $ half unit
xmpt12b     st12     vpb      vdd      vdd   sky130_fd_pr__pfet_01v8     w=2       l=20    ad=0.58     as=0.58     pd=4.58     ps=4.58     $ half unit
xmpt13a     st13     vpb      vdd      vdd   sky130_fd_pr__pfet_01v8     w=2       l=20    ad=0.58     as=0.58     pd=4.58     ps=4.58     $ half unit
xmpt13b     st13     vpb      vdd      vdd   sky130_fd_pr__pfet_01v8     w=2       l=20    ad=0.58     as=0.58     pd=4.58     ps=4.58     $ half unit
xmpt14a     st14     vpb      vdd      vdd   sky130_fd_pr__pfet_01v8     w=2       l=20    ad=0.58     as=0.58     pd=4.58     ps=4.58     $ half unit
xmpt14b     st14     vpb      vdd      vdd   sky130_fd_pr__pfet_01v8     w=2       l=20    ad=0.58     as=0.58     pd=4.58     ps=4.58     $ half unit

* binary feed
* Four source devices feed a two-level split of equal devices. ssplit is
* split 16 ways into 8 LSB units, and one of them feeds sfine, which is split
* 8 ways into 1 LSB units. Every node settles through the gm of the devices
* it feeds. Series stacks of the source device, used before, left inner
* nodes that took about 0.5 us to settle after a wake.
xmpfeed0    ssplit   vpb      vdd      vdd   sky130_fd_pr__pfet_01v8     w=2       l=20    ad=0.58     as=0.58     pd=4.58     ps=4.58     $ quarter of 128 LSB
xmpfeed1    ssplit   vpb      vdd      vdd   sky130_fd_pr__pfet_01v8     w=2       l=20    ad=0.58     as=0.58     pd=4.58     ps=4.58     $ quarter of 128 LSB
xmpfeed2    ssplit   vpb      vdd      vdd   sky130_fd_pr__pfet_01v8     w=2       l=20    ad=0.58     as=0.58     pd=4.58     ps=4.58     $ quarter of 128 LSB
xmpfeed3    ssplit   vpb      vdd      vdd   sky130_fd_pr__pfet_01v8     w=2       l=20    ad=0.58     as=0.58     pd=4.58     ps=4.58     $ quarter of 128 LSB

* power-up pull-up
* With en high through a supply ramp, ssplit starts at vss and the feed
* devices alone would charge the coarse gates. xmnsplitup lifts it to about
* vdd - 0.7 V and is nearly off once ssplit reaches its running voltage.
xmnsplitup  vdd      vdd      ssplit   vss   sky130_fd_pr__nfet_01v8_lvt w=0.42    l=4     ad=0.1218   as=0.1218   pd=1.42     ps=1.42     $ leaks about 0.4 nA at ff, 70 C

* coarse split
* Every split and cascode device sits in a well on its own source, which
* removes the body effect. W/L is 8 so that ssplit runs low enough to leave
* the feed devices about 0.39 V at ss. At W=8 L=8 they had 0.27 V, near
* triode, and the binary weight came out 1.1 LSB short.
xmpsplit0   csum     vpb      ssplit   ssplit sky130_fd_pr__pfet_01v8     w=24      l=3     ad=6.96     as=6.96     pd=48.58    ps=48.58    $ 8 LSB of the fixed current
xmpsplit1   csum     vpb      ssplit   ssplit sky130_fd_pr__pfet_01v8     w=24      l=3     ad=6.96     as=6.96     pd=48.58    ps=48.58    $ 8 LSB of the fixed current
xmpsplit2   csum     vpb      ssplit   ssplit sky130_fd_pr__pfet_01v8     w=24      l=3     ad=6.96     as=6.96     pd=48.58    ps=48.58    $ 8 LSB of the fixed current
xmpsplit3   csum     vpb      ssplit   ssplit sky130_fd_pr__pfet_01v8     w=24      l=3     ad=6.96     as=6.96     pd=48.58    ps=48.58    $ 8 LSB of the fixed current
xmpsplit4   csum     vpb      ssplit   ssplit sky130_fd_pr__pfet_01v8     w=24      l=3     ad=6.96     as=6.96     pd=48.58    ps=48.58    $ 8 LSB of the fixed current
xmpsplit5   csum     vpb      ssplit   ssplit sky130_fd_pr__pfet_01v8     w=24      l=3     ad=6.96     as=6.96     pd=48.58    ps=48.58    $ 8 LSB of the fixed current
xmpsplit6   csum     vpb      ssplit   ssplit sky130_fd_pr__pfet_01v8     w=24      l=3     ad=6.96     as=6.96     pd=48.58    ps=48.58    $ 8 LSB of the fixed current
xmpsplit7   csum     vpb      ssplit   ssplit sky130_fd_pr__pfet_01v8     w=24      l=3     ad=6.96     as=6.96     pd=48.58    ps=48.58    $ 8 LSB of the fixed current
xmpsplit8   cb5      vpb      ssplit   ssplit sky130_fd_pr__pfet_01v8     w=24      l=3     ad=6.96     as=6.96     pd=48.58    ps=48.58    $ 8 LSB
xmpsplit9   cb5      vpb      ssplit   ssplit sky130_fd_pr__pfet_01v8     w=24      l=3     ad=6.96     as=6.96     pd=48.58    ps=48.58    $ 8 LSB
xmpsplit10  cb5      vpb      ssplit   ssplit sky130_fd_pr__pfet_01v8     w=24      l=3     ad=6.96     as=6.96     pd=48.58    ps=48.58    $ 8 LSB
xmpsplit11  cb5      vpb      ssplit   ssplit sky130_fd_pr__pfet_01v8     w=24      l=3     ad=6.96     as=6.96     pd=48.58    ps=48.58    $ 8 LSB
xmpsplit12  cb4      vpb      ssplit   ssplit sky130_fd_pr__pfet_01v8     w=24      l=3     ad=6.96     as=6.96     pd=48.58    ps=48.58    $ 8 LSB
xmpsplit13  cb4      vpb      ssplit   ssplit sky130_fd_pr__pfet_01v8     w=24      l=3     ad=6.96     as=6.96     pd=48.58    ps=48.58    $ 8 LSB
xmpsplit14  cb3      vpb      ssplit   ssplit sky130_fd_pr__pfet_01v8     w=24      l=3     ad=6.96     as=6.96     pd=48.58    ps=48.58    $ 8 LSB
xmpsplit15  sfine    vpb      ssplit   ssplit sky130_fd_pr__pfet_01v8     w=24      l=3     ad=6.96     as=6.96     pd=48.58    ps=48.58    $ feeds the fine split

* coarse cascodes
* Each group of coarse devices drains into a cascode at the current density
* of the fine split, so every coarse drain sits within 30 mV of sfine.
* Without them xmpsplit15 sat 0.5 V below the others in drain voltage and
* carried 4 % less at tt, through the output conductance of the coarse
* devices.
xmpcassum   sum      vpb      csum     csum  sky130_fd_pr__pfet_01v8     w=128     l=0.5   ad=37.12    as=37.12    pd=256.58   ps=256.58   $ eight coarse devices
xmpcasb5    sb5      vpb      cb5      cb5   sky130_fd_pr__pfet_01v8     w=64      l=0.5   ad=18.56    as=18.56    pd=128.58   ps=128.58   $ four coarse devices
xmpcasb4    sb4      vpb      cb4      cb4   sky130_fd_pr__pfet_01v8     w=32      l=0.5   ad=9.28     as=9.28     pd=64.58    ps=64.58    $ two coarse devices
xmpcasb3    sb3      vpb      cb3      cb3   sky130_fd_pr__pfet_01v8     w=16      l=0.5   ad=4.64     as=4.64     pd=32.58    ps=32.58    $ one coarse device

* fine split
* At a quarter of the coarse current density these run deeper in weak
* inversion, which leaves the coarse devices about 0.12 V of drain voltage,
* five thermal voltages at 0 C. Below a carry every fine drain but the
* spare sits at sum, so the fine share does not move with the code.
xmpfine0    sb2      vpb      sfine    sfine sky130_fd_pr__pfet_01v8     w=4       l=1     ad=1.16     as=1.16     pd=8.58     ps=8.58     $ 1 LSB
xmpfine1    sb2      vpb      sfine    sfine sky130_fd_pr__pfet_01v8     w=4       l=1     ad=1.16     as=1.16     pd=8.58     ps=8.58     $ 1 LSB
xmpfine2    sb2      vpb      sfine    sfine sky130_fd_pr__pfet_01v8     w=4       l=1     ad=1.16     as=1.16     pd=8.58     ps=8.58     $ 1 LSB
xmpfine3    sb2      vpb      sfine    sfine sky130_fd_pr__pfet_01v8     w=4       l=1     ad=1.16     as=1.16     pd=8.58     ps=8.58     $ 1 LSB
xmpfine4    sb1      vpb      sfine    sfine sky130_fd_pr__pfet_01v8     w=4       l=1     ad=1.16     as=1.16     pd=8.58     ps=8.58     $ 1 LSB
xmpfine5    sb1      vpb      sfine    sfine sky130_fd_pr__pfet_01v8     w=4       l=1     ad=1.16     as=1.16     pd=8.58     ps=8.58     $ 1 LSB
xmpfine6    sb0      vpb      sfine    sfine sky130_fd_pr__pfet_01v8     w=4       l=1     ad=1.16     as=1.16     pd=8.58     ps=8.58     $ 1 LSB
xmpfine7    dump     vpb      sfine    sfine sky130_fd_pr__pfet_01v8     w=4       l=1     ad=1.16     as=1.16     pd=8.58     ps=8.58     $ spare, always dumped

* ----------------------------------------------------------------------------
* Steering switches
* ----------------------------------------------------------------------------

* The output side is NMOS and the dump side PMOS, both driven by the code
* bit itself, so no complement is needed.
xmnot0      st0      dac_t0   sum      vss   sky130_fd_pr__nfet_01v8_lvt w=6       l=0.15  ad=1.74     as=1.74     pd=12.58    ps=12.58    $ passes 0.64 uA at ss with vbn near 0.95 V
xmpdt0      dump     dac_t0   st0      vdd   sky130_fd_pr__pfet_01v8_lvt w=0.42    l=0.35  ad=0.1218   as=0.1218   pd=1.42     ps=1.42     $ minimum lvt
xmnot1      st1      dac_t1   sum      vss   sky130_fd_pr__nfet_01v8_lvt w=6       l=0.15  ad=1.74     as=1.74     pd=12.58    ps=12.58    $ passes 0.64 uA at ss with vbn near 0.95 V
xmpdt1      dump     dac_t1   st1      vdd   sky130_fd_pr__pfet_01v8_lvt w=0.42    l=0.35  ad=0.1218   as=0.1218   pd=1.42     ps=1.42     $ minimum lvt
xmnot2      st2      dac_t2   sum      vss   sky130_fd_pr__nfet_01v8_lvt w=6       l=0.15  ad=1.74     as=1.74     pd=12.58    ps=12.58    $ passes 0.64 uA at ss with vbn near 0.95 V
xmpdt2      dump     dac_t2   st2      vdd   sky130_fd_pr__pfet_01v8_lvt w=0.42    l=0.35  ad=0.1218   as=0.1218   pd=1.42     ps=1.42     $ minimum lvt
xmnot3      st3      dac_t3   sum      vss   sky130_fd_pr__nfet_01v8_lvt w=6       l=0.15  ad=1.74     as=1.74     pd=12.58    ps=12.58    $ passes 0.64 uA at ss with vbn near 0.95 V
xmpdt3      dump     dac_t3   st3      vdd   sky130_fd_pr__pfet_01v8_lvt w=0.42    l=0.35  ad=0.1218   as=0.1218   pd=1.42     ps=1.42     $ minimum lvt
xmnot4      st4      dac_t4   sum      vss   sky130_fd_pr__nfet_01v8_lvt w=6       l=0.15  ad=1.74     as=1.74     pd=12.58    ps=12.58    $ passes 0.64 uA at ss with vbn near 0.95 V
xmpdt4      dump     dac_t4   st4      vdd   sky130_fd_pr__pfet_01v8_lvt w=0.42    l=0.35  ad=0.1218   as=0.1218   pd=1.42     ps=1.42     $ minimum lvt
xmnot5      st5      dac_t5   sum      vss   sky130_fd_pr__nfet_01v8_lvt w=6       l=0.15  ad=1.74     as=1.74     pd=12.58    ps=12.58    $ passes 0.64 uA at ss with vbn near 0.95 V
xmpdt5      dump     dac_t5   st5      vdd   sky130_fd_pr__pfet_01v8_lvt w=0.42    l=0.35  ad=0.1218   as=0.1218   pd=1.42     ps=1.42     $ minimum lvt
xmnot6      st6      dac_t6   sum      vss   sky130_fd_pr__nfet_01v8_lvt w=6       l=0.15  ad=1.74     as=1.74     pd=12.58    ps=12.58    $ passes 0.64 uA at ss with vbn near 0.95 V
xmpdt6      dump     dac_t6   st6      vdd   sky130_fd_pr__pfet_01v8_lvt w=0.42    l=0.35  ad=0.1218   as=0.1218   pd=1.42     ps=1.42     $ minimum lvt
xmnot7      st7      dac_t7   sum      vss   sky130_fd_pr__nfet_01v8_lvt w=6       l=0.15  ad=1.74     as=1.74     pd=12.58    ps=12.58    $ passes 0.64 uA at ss with vbn near 0.95 V
xmpdt7      dump     dac_t7   st7      vdd   sky130_fd_pr__pfet_01v8_lvt w=0.42    l=0.35  ad=0.1218   as=0.1218   pd=1.42     ps=1.42     $ minimum lvt
xmnot8      st8      dac_t8   sum      vss   sky130_fd_pr__nfet_01v8_lvt w=6       l=0.15  ad=1.74     as=1.74     pd=12.58    ps=12.58    $ passes 0.64 uA at ss with vbn near 0.95 V
xmpdt8      dump     dac_t8   st8      vdd   sky130_fd_pr__pfet_01v8_lvt w=0.42    l=0.35  ad=0.1218   as=0.1218   pd=1.42     ps=1.42     $ minimum lvt
xmnot9      st9      dac_t9   sum      vss   sky130_fd_pr__nfet_01v8_lvt w=6       l=0.15  ad=1.74     as=1.74     pd=12.58    ps=12.58    $ passes 0.64 uA at ss with vbn near 0.95 V
xmpdt9      dump     dac_t9   st9      vdd   sky130_fd_pr__pfet_01v8_lvt w=0.42    l=0.35  ad=0.1218   as=0.1218   pd=1.42     ps=1.42     $ minimum lvt
xmnot10     st10     dac_t10  sum      vss   sky130_fd_pr__nfet_01v8_lvt w=6       l=0.15  ad=1.74     as=1.74     pd=12.58    ps=12.58    $ passes 0.64 uA at ss with vbn near 0.95 V
xmpdt10     dump     dac_t10  st10     vdd   sky130_fd_pr__pfet_01v8_lvt w=0.42    l=0.35  ad=0.1218   as=0.1218   pd=1.42     ps=1.42     $ minimum lvt
xmnot11     st11     dac_t11  sum      vss   sky130_fd_pr__nfet_01v8_lvt w=6       l=0.15  ad=1.74     as=1.74     pd=12.58    ps=12.58    $ passes 0.64 uA at ss with vbn near 0.95 V
xmpdt11     dump     dac_t11  st11     vdd   sky130_fd_pr__pfet_01v8_lvt w=0.42    l=0.35  ad=0.1218   as=0.1218   pd=1.42     ps=1.42     $ minimum lvt
xmnot12     st12     dac_t12  sum      vss   sky130_fd_pr__nfet_01v8_lvt w=6       l=0.15  ad=1.74     as=1.74     pd=12.58    ps=12.58    $ passes 0.64 uA at ss with vbn near 0.95 V
xmpdt12     dump     dac_t12  st12     vdd   sky130_fd_pr__pfet_01v8_lvt w=0.42    l=0.35  ad=0.1218   as=0.1218   pd=1.42     ps=1.42     $ minimum lvt
xmnot13     st13     dac_t13  sum      vss   sky130_fd_pr__nfet_01v8_lvt w=6       l=0.15  ad=1.74     as=1.74     pd=12.58    ps=12.58    $ passes 0.64 uA at ss with vbn near 0.95 V
xmpdt13     dump     dac_t13  st13     vdd   sky130_fd_pr__pfet_01v8_lvt w=0.42    l=0.35  ad=0.1218   as=0.1218   pd=1.42     ps=1.42     $ minimum lvt
xmnot14     st14     dac_t14  sum      vss   sky130_fd_pr__nfet_01v8_lvt w=6       l=0.15  ad=1.74     as=1.74     pd=12.58    ps=12.58    $ passes 0.64 uA at ss with vbn near 0.95 V
xmpdt14     dump     dac_t14  st14     vdd   sky130_fd_pr__pfet_01v8_lvt w=0.42    l=0.35  ad=0.1218   as=0.1218   pd=1.42     ps=1.42     $ minimum lvt
xmnob0      sb0      dac_b0   sum      vss   sky130_fd_pr__nfet_01v8_lvt w=6       l=0.15  ad=1.74     as=1.74     pd=12.58    ps=12.58    $ as xmnot0
xmpdb0      dump     dac_b0   sb0      vdd   sky130_fd_pr__pfet_01v8_lvt w=0.42    l=0.35  ad=0.1218   as=0.1218   pd=1.42     ps=1.42     $ minimum lvt
xmnob1      sb1      dac_b1   sum      vss   sky130_fd_pr__nfet_01v8_lvt w=6       l=0.15  ad=1.74     as=1.74     pd=12.58    ps=12.58    $ as xmnot0
xmpdb1      dump     dac_b1   sb1      vdd   sky130_fd_pr__pfet_01v8_lvt w=0.42    l=0.35  ad=0.1218   as=0.1218   pd=1.42     ps=1.42     $ minimum lvt
xmnob2      sb2      dac_b2   sum      vss   sky130_fd_pr__nfet_01v8_lvt w=6       l=0.15  ad=1.74     as=1.74     pd=12.58    ps=12.58    $ as xmnot0
xmpdb2      dump     dac_b2   sb2      vdd   sky130_fd_pr__pfet_01v8_lvt w=0.42    l=0.35  ad=0.1218   as=0.1218   pd=1.42     ps=1.42     $ minimum lvt
xmnob3      sb3      dac_b3   sum      vss   sky130_fd_pr__nfet_01v8_lvt w=6       l=0.15  ad=1.74     as=1.74     pd=12.58    ps=12.58    $ as xmnot0
xmpdb3      dump     dac_b3   sb3      vdd   sky130_fd_pr__pfet_01v8_lvt w=0.42    l=0.35  ad=0.1218   as=0.1218   pd=1.42     ps=1.42     $ minimum lvt
xmnob4      sb4      dac_b4   sum      vss   sky130_fd_pr__nfet_01v8_lvt w=6       l=0.15  ad=1.74     as=1.74     pd=12.58    ps=12.58    $ as xmnot0
xmpdb4      dump     dac_b4   sb4      vdd   sky130_fd_pr__pfet_01v8_lvt w=0.42    l=0.35  ad=0.1218   as=0.1218   pd=1.42     ps=1.42     $ minimum lvt
xmnob5      sb5      dac_b5   sum      vss   sky130_fd_pr__nfet_01v8_lvt w=6       l=0.15  ad=1.74     as=1.74     pd=12.58    ps=12.58    $ as xmnot0
xmpdb5      dump     dac_b5   sb5      vdd   sky130_fd_pr__pfet_01v8_lvt w=0.42    l=0.35  ad=0.1218   as=0.1218   pd=1.42     ps=1.42     $ minimum lvt

* ----------------------------------------------------------------------------
* Ring bias diodes
* ----------------------------------------------------------------------------

* Two halves keep vbn low enough at ss for the output switches and the
* sources to stay saturated at full scale. Every device from here to the
* ring's starve gates has L=3. The ring's starve NMOS is 4.45 times the vbn
* pair. The mirror runs at twice the DAC current into a vbp diode of twice
* the area, which halves the variance of that branch for about 50 uW. At
* L=0.5 these few um2 of gate gave the ring frequency a mismatch sigma of
* 3.5 %.
xmndiode0   vbn      vbn      vss      vss   sky130_fd_pr__nfet_01v8     w=9       l=3     ad=2.61     as=2.61     pd=18.58    ps=18.58    $ half of the vbn diode, four times the area of W=4.5 L=1.5
xmndiode1   vbn      vbn      vss      vss   sky130_fd_pr__nfet_01v8     w=9       l=3     ad=2.61     as=2.61     pd=18.58    ps=18.58    $ half of the vbn diode, four times the area of W=4.5 L=1.5
xmnmirror0  vbp      vbn      vss      vss   sky130_fd_pr__nfet_01v8     w=18      l=3     ad=5.22     as=5.22     pd=36.58    ps=36.58    $ 2:1 with the diode, half the share of a 1:1 mirror
xmnmirror1  vbp      vbn      vss      vss   sky130_fd_pr__nfet_01v8     w=18      l=3     ad=5.22     as=5.22     pd=36.58    ps=36.58    $ 2:1 with the diode, half the share of a 1:1 mirror
xmpdiode    vbp      vbp      vdd      vdd   sky130_fd_pr__pfet_01v8     w=72      l=3     ad=20.88    as=20.88    pd=144.58   ps=144.58   $ ring starve PMOS is 2.23x, W=160.29 L=3

* ----------------------------------------------------------------------------
* Sleep
* ----------------------------------------------------------------------------

* The sources stay on vdd and are cut at their output and dump ends instead.
* A supply switch above them would kick vpb through their 12 pF of gate at
* wake. vpb rests at vss, so the follower only ever has to pull it up.
xinven      en       vss      vss      vdd   vdd   en_b   sky130_fd_sc_hd__inv_1
xmpsumen0   sumen    en_b     sum      vdd   sky130_fd_pr__pfet_01v8_lvt w=40      l=0.35  ad=11.6     as=11.6     pd=80.58    ps=80.58    $ lvt for drop at ss, stacked for leakage at ff
xmpsumen1   vbn      en_b     sumen    vdd   sky130_fd_pr__pfet_01v8_lvt w=40      l=0.35  ad=11.6     as=11.6     pd=80.58    ps=80.58    $ as xmpsumen0
* The dump ends in a diode pair like the vbn diode, so a steered source
* moves its drain by a few hundred mV rather than to ground, and the kick
* through its overlap capacitance onto the 12 pF gate line stays small.
xmndump0    dump     dump     dumpen   vss   sky130_fd_pr__nfet_01v8     w=1.5     l=0.5   ad=0.435    as=0.435    pd=3.58     ps=3.58     $ as the vbn diode halves
xmndump1    dump     dump     dumpen   vss   sky130_fd_pr__nfet_01v8     w=1.5     l=0.5   ad=0.435    as=0.435    pd=3.58     ps=3.58     $ as the vbn diode halves
xmndumpen   dumpen   en       vss      vss   sky130_fd_pr__nfet_01v8     w=2       l=0.15  ad=0.58     as=0.58     pd=4.58     ps=4.58     $ dump carries at most 10 uA
xmnvpboff   vpb      en_b     vss      vss   sky130_fd_pr__nfet_01v8     w=1       l=0.15  ad=0.29     as=0.29     pd=2.58     ps=2.58     $ source gates to vss
xmnrepoff   vrep     en_b     vss      vss   sky130_fd_pr__nfet_01v8     w=1       l=0.15  ad=0.29     as=0.29     pd=2.58     ps=2.58     $ follower off
xmnvbnoff   vbn      en_b     vss      vss   sky130_fd_pr__nfet_01v8     w=1       l=0.15  ad=0.29     as=0.29     pd=2.58     ps=2.58     $ ring NMOS gates to vss
xmpvbpoff   vbp      en       vdd      vdd   sky130_fd_pr__pfet_01v8     w=1       l=0.15  ad=0.29     as=0.29     pd=2.58     ps=2.58     $ ring PMOS gates to vdd

.ends starve_dac
