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
* Unit cell is w=0.96 l=4, about 60 nA at tt (the reference's 0.5 um units
* carry 31 nA). The threshold goes as the log of the trim current, so the
* span is set by the ratio of code 0 to code 15, 18 units to 3, and the unit
* size places code 8 between the corners' zero-current points. The unused
* current is drawn from vdc, so the total draw is the same at every code.
xu3   s3 nd vss vss   sky130_fd_pr__nfet_01v8 w=7.68 l=4 nf=8 ad=1.114 as=1.392 pd=10 ps=12.5        $ 8 units
xt3   trim code3_n s3 vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xd3   vdc code3 s3 vss     sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xu2   s2 nd vss vss   sky130_fd_pr__nfet_01v8 w=3.84 l=4 nf=4 ad=0.5568 as=0.8352 pd=5 ps=7.5        $ 4 units
xt2   trim code2_n s2 vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xd2   vdc code2 s2 vss     sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xu1   s1 nd vss vss   sky130_fd_pr__nfet_01v8 w=1.92 l=4 nf=2 ad=0.2784 as=0.5568 pd=2.5 ps=5        $ 2 units
xt1   trim code1_n s1 vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xd1   vdc code1 s1 vss     sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xu0   s0 nd vss vss   sky130_fd_pr__nfet_01v8 w=0.96 l=4 ad=0.2784 as=0.2784 pd=2.5 ps=2.5           $ 1 unit
xt0   trim code0_n s0 vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xd0   vdc code0 s0 vss     sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ------------------------------------------------------------ offset cell
xuf   sf nd vss vss   sky130_fd_pr__nfet_01v8 w=2.88 l=4 nf=3 ad=0.5568 as=0.5568 pd=5 ps=5          $ 3 units, so that code 15 still carries about 0.18 uA
xtf   trim vdc sf vss      sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42       $ always on, matches the cell switches
ctr   trim vss 3f                                                          $ wire load
.ends rect_dac
