* ---------------------------------------------------------------------------
* rect_comparator.sp  common-gate zero-current comparator and gate driver
* ---------------------------------------------------------------------------
.subckt rect_comparator ac vdc vdrv trim gate vss

* ------------------------------------------------------------ bias
xrb   vdc nb vss          sky130_fd_pr__res_high_po w=0.35 l=3520                  $ 3.6 Mohm, 0.29 uA at 1.5 V tt
xnb   nb nb vss vss       sky130_fd_pr__nfet_01v8 w=2 l=4 nf=4 ad=0.29 as=0.435 pd=3.16 ps=4.74        $ reference diode, 4 units of 0.5 um
xnb2  pb nb vss vss       sky130_fd_pr__nfet_01v8 w=2 l=4 nf=4 ad=0.29 as=0.435 pd=3.16 ps=4.74        $ 1x reference into the load mirror
xpb   pb pb vdc vdc       sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42    $ l=8 so that xpl stays narrow
cnb   nb vss 5f                                                            $ wire load

* ------------------------------------------------------------ common-gate pair
* The vdc-side branch has no sink of its own. Its whole current is the DAC
* current drawn from trim, so the draw does not move with the code.
xp1   trim trim vdc vdc   sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58          $ one 2 um finger, about 0.53 uA at code 8
xp2   sense trim ac vdc   sky130_fd_pr__pfet_01v8_lvt w=10 l=1 nf=5 ad=1.74 as=1.74 pd=13.74 ps=13.74 $ 5x xp1, same 2 um fingers
* The capacitor holds trim to vdc against the gate-source charge of xp2 on a
* falling ac. Without it trim follows ac and the opening delay grows.
xct   trim vdc            sky130_fd_pr__cap_mim_m3_1 w=24 l=24                 $ 1.15 pF
ctrim trim vss 3f                                                          $ wire load

* ------------------------------------------------------------ current comparator
* xp2 works into a diode, so its drain never swings. Its current is mirrored
* 2x against a 5 uA pMOS load, which only draws while the switch conducts.
* The opening delay goes as the root of the cmpn capacitance over the trip
* current, so cmpn carries only narrow devices.
xnc   sense sense vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42      $ l=1.5 would cut offset sigma by 1 mV for 0.4 ns
xnm   cmpn sense vss vss  sky130_fd_pr__nfet_01v8 w=0.84 l=1 nf=2 ad=0.122 as=0.244 pd=1.42 ps=2.84 $ 2 fingers of xnc, trip at 2.5 uA in xp2
xpl   cmpn pb vdc vdc     sky130_fd_pr__pfet_01v8_lvt w=4.2 l=4 nf=4 ad=0.609 as=0.914 pd=5.36 ps=8.04 $ 20x xpb in W/L, 5 uA
xpi2  cmp cmpn vdc vdc    sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xni2  cmp cmpn vss vss    sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26   $ lvt, trips early on the slow cmpn rise

* ------------------------------------------------------------ bias valid
* The pull-up is weaker than the mirror leg once the reference runs, so vn is
* low with a working bias and high while the reference is off. Four l=20
* devices, because the model has no bin above l=20.
xpv1  vnm1 vss vdc vdc    sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpv2  vnm2 vss vnm1 vdc   sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpv3  vnm3 vss vnm2 vdc   sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpv4  vn vss vnm3 vdc     sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnv   vn nb vss vss       sky130_fd_pr__nfet_01v8 w=4 l=4 nf=8 ad=0.58 as=0.725 pd=6.32 ps=7.9          $ 2x reference
xpva  valid vn vdc vdc    sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42       $ slow input, long devices to cut crowbar
xnva  valid vn vss vss    sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ------------------------------------------------------------ ac low detector
xpa   acl ac vdc vdc     sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42               $ long devices to cut crowbar on the slow ac edge
xna   acl ac vss vss     sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ------------------------------------------------------------ one pulse per half cycle
* fired is set by the first closing and done by the opening that follows.
* Both clear once ac falls through the trip of the ac inverter (near vdc/2),
* so the switch cannot close again when the tank lifts ac back over the
* threshold after an early opening.
xpf1a fired_n_m cmp vdc vdc   sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xpf1b fired_n fired fired_n_m vdc sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xnf1a fired_n cmp vss vss     sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnf1b fired_n fired vss vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpf2a fired_m acl vdc vdc     sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xpf2b fired fired_n fired_m vdc sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xnf2a fired acl vss vss       sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnf2b fired fired_n vss vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

xps1a setd_m fired_n vdc vdc  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xps1b setd cmp setd_m vdc     sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xns1a setd fired_n vss vss    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xns1b setd cmp vss vss        sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

xpd1a done_n_m setd vdc vdc   sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xpd1b done_n done done_n_m vdc sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xnd1a done_n setd vss vss     sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnd1b done_n done vss vss     sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpd2a done_m acl vdc vdc      sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xpd2b done done_n done_m vdc  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xnd2a done acl vss vss        sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnd2b done done_n vss vss     sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ------------------------------------------------------------ enable gate
xpg1  nd cmp vdc vdc          sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpg2  nd done_n vdc vdc       sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpg3  nd valid vdc vdc        sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xng1  nd cmp ng_1 vss         sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1     $ 3x for the three-high stack
xng2  ng_1 done_n ng_2 vss    sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xng3  ng_2 valid vss vss      sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1

* ------------------------------------------------------------ gate driver
xpp   pre nd vdc vdc          sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94     $ fanout 4 into the final inverter
xnp   pre nd vss vss          sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
cpre  pre vss 2f                                                          $ wire load
xpo   gate pre vdrv vdrv      sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16   $ turn-off edge, about 0.1 ns into the 0.1 pF switch gate
xno   gate pre vss vss        sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58        $ closing edge, half the pull-up
.ends rect_comparator
