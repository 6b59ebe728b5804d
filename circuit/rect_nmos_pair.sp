* ---------------------------------------------------------------------------
* rect_nmos_pair.sp  cross-coupled nMOS return switches
* ---------------------------------------------------------------------------
.subckt rect_nmos_pair la lb vss
xn1 la lb vss vss sky130_fd_pr__nfet_01v8 w=100 l=0.15 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.38 $ 9.5 ohm at 1.5 V, about 0.2 pF on the tank
xn2 lb la vss vss sky130_fd_pr__nfet_01v8 w=100 l=0.15 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.38 $ mirror of xn1
.ends rect_nmos_pair
