* ---------------------------------------------------------------------------
* rect_dac.sp  4-bit current-steering trim DAC
* ---------------------------------------------------------------------------
.subckt rect_dac vdc vss code3 code2 code1 code0 trim

* ------------------------------------------------------------ reference
xrd   vdc nd vss  sky130_fd_pr__res_high_po w=0.35 l=3520                  $ same resistor as the comparator, so the ratio tracks
xnd   nd nd vss vss   sky130_fd_pr__nfet_01v8 w=5 l=4 nf=10 ad=0.725 as=0.87 pd=7.9 ps=9.48            $ 10 units, 0.31 uA at 1.5 V tt
cnd   nd vss 5f                                                            $ wire load

* ------------------------------------------------------------ code inverters
* A cell draws from trim when its bit is low. Trim current raises the
* vdc-side branch current of the comparator and lowers its threshold, so the
* inversion makes a higher code open the switch earlier.
xpc3  code3_n code3 vdc vdc  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnc3  code3_n code3 vss vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpc2  code2_n code2 vdc vdc  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnc2  code2_n code2 vss vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpc1  code1_n code1 vdc vdc  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnc1  code1_n code1 vss vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpc0  code0_n code0 vdc vdc  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnc0  code0_n code0 vss vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ------------------------------------------------------------ current cells
* Unit cell is w=0.5 l=4, about 31 nA at tt, 3.4 mV at the comparator input
* near code 8. The unused current is drawn from vdc, so the total draw is the
* same at every code.
xu3   s3 nd vss vss   sky130_fd_pr__nfet_01v8 w=4 l=4 nf=8 ad=0.58 as=0.725 pd=6.32 ps=7.9             $ 8 units
xt3   trim code3_n s3 vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xd3   vdc code3 s3 vss     sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xu2   s2 nd vss vss   sky130_fd_pr__nfet_01v8 w=2 l=4 nf=4 ad=0.29 as=0.435 pd=3.16 ps=4.74             $ 4 units
xt2   trim code2_n s2 vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xd2   vdc code2 s2 vss     sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xu1   s1 nd vss vss   sky130_fd_pr__nfet_01v8 w=1 l=4 nf=2 ad=0.145 as=0.29 pd=1.58 ps=3.16             $ 2 units
xt1   trim code1_n s1 vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xd1   vdc code1 s1 vss     sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xu0   s0 nd vss vss   sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58                $ 1 unit
xt0   trim code0_n s0 vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xd0   vdc code0 s0 vss     sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ------------------------------------------------------------ offset cell
xuf   sf nd vss vss   sky130_fd_pr__nfet_01v8 w=5 l=4 nf=10 ad=0.725 as=0.87 pd=7.9 ps=9.48   $ 10 units, places code 8 near 6 mV at tt
xtf   trim vdc sf vss      sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42       $ always on, matches the cell switches
ctr   trim vss 3f                                                          $ wire load
.ends rect_dac
