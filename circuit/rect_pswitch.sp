* ---------------------------------------------------------------------------
* rect_pswitch.sp  pMOS active-diode switch, n-well at vdc
* ---------------------------------------------------------------------------
.subckt rect_pswitch ac vdc gate
xp1 vdc gate ac vdc sky130_fd_pr__pfet_01v8 w=100 l=0.15 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.38 $ 41 ohm at 1.5 V drive tt, 47 ohm ss_cold, 0.1 pF gate
.ends rect_pswitch
