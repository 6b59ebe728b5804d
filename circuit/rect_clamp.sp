* ---------------------------------------------------------------------------
* rect_clamp.sp  shunt clamp regulating vdc below 1.95 V
* ---------------------------------------------------------------------------

.subckt rect_clamp vdc vss vref por_n

* ---------------------------------------------------------------- divider
* 3.0 MOhm in all and fb = 0.482 vdc, which centers the 2 uA and 2 mA
* points (about 1.86 and 1.885 V) in the window
xrt1  vdc  rt   vss  sky130_fd_pr__res_high_po w=0.35 l=834
xrt2  rt   fb   vss  sky130_fd_pr__res_high_po w=0.35 l=834
xrb1  fb   rb   vss  sky130_fd_pr__res_high_po w=0.35 l=776
xrb2  rb   vss  vss  sky130_fd_pr__res_high_po w=0.35 l=776

* ---------------------------------------------------------------- OTA
* tail resistor, 0.94 uA at 1.86 V and nothing below about 1.1 V
xrtl  vdc  tail vss  sky130_fd_pr__res_high_po w=0.35 l=570
* lvt pair, gm/ID 17 at 0.47 uA each (16.4 in the tt gm/ID table of
* pfet_01v8_lvt at l=1), wells on the tail for headroom
xpa   da   fb   tail tail sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xpb   g    vref tail tail sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
* long mirror (gm/ID 20, 19.1 in the tt table of nfet_01v8 at l=2) for an
* OTA gain of about 40, pulls g near vss
xna   da   da   vss  vss  sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnb   g    da   vss  vss  sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---------------------------------------------------------------- shunt
* 2 mA at 0.9 V gate at ss_cold, 0.34 uA at 0.3 V gate at ff_hot, and
* gm/ID 25 at 2 uA (23.5 in the tt table of nfet_01v8 at l=0.5), where
* the loop crosses over near 100 kHz
xshunt vdc g   vss  vss  sky130_fd_pr__nfet_01v8 w=100 l=0.5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
* 2 pF Miller capacitor, for 61 deg of phase margin at 2 uA (84 at 2 mA)
xcc   vdc  g    sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6

* ---------------------------------------------------------------- reset hold
* The Miller capacitor lifts g with vdc before the OTA can sink, so g is
* held at vss while por_n is low. The hold ends once fb turns xdet on
* (vdc 1.44 to 1.69 V), where the OTA already sinks, because por_n
* releases only near 1.95 V on a fast field-on ramp.
xirn  por   por_n vss vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xirp  por   por_n vdc vdc  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* 0.47 MOhm, about 4 uA from the store before release only
xrh   por   hold  vss      sky130_fd_pr__res_high_po w=0.35 l=500
* level detector on fb, long for a level that moves little with corner
xdet  hold  fb    vss vss  sky130_fd_pr__nfet_01v8 w=1    l=1    nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58
xnpd  g     hold  vss vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58

* ---------------------------------------------------------------- slope feedforward
* slope trails vdc by 2.3 us times its rate of rise. A field-on ramp of
* 0.6 V/us turns xsi on and lifts g ahead of the OTA, so the shunt slows
* the ramp to about 0.2 V/us before vdc reaches the window. Settled vdc
* and carrier ripple (tens of mV) leave xsi off.
* 1.0 MOhm and 2.3 pF, the RC that still holds the peak under 1.95 V with
* slow devices and low RC (1.6 pF peaked at 2.02 V there)
xrs   vdc   slope vss      sky130_fd_pr__res_high_po w=0.35 l=1070
xcs   slope vss            sky130_fd_pr__cap_mim_m3_1 w=34 l=34
* lvt for a 0.6 V/us trip, long to keep its ff_hot leakage into g small
xsi   g     slope vdc vdc  sky130_fd_pr__pfet_01v8_lvt w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---------------------------------------------------------------- wire load
cwfb  fb   vss  3f
cwg   g    vss  5f
cwr   vref vss  5f

.ends rect_clamp
