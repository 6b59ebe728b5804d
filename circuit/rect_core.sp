* ---------------------------------------------------------------------------
* rect_core.sp  active bridge, both active diodes and nMOS pair
* ---------------------------------------------------------------------------
.subckt rect_core la lb vdc vbias vdrv vss
+ code_a3 code_a2 code_a1 code_a0 code_b3 code_b2 code_b1 code_b0 gate_a gate_b
xa    la vdc vbias vdrv vss code_a3 code_a2 code_a1 code_a0 gate_a rect_active_diode
xb    lb vdc vbias vdrv vss code_b3 code_b2 code_b1 code_b0 gate_b rect_active_diode
xn    la lb vss rect_nmos_pair

* ------------------------------------------------------------ wire loads
cla   la vss 20f
clb   lb vss 20f
cvdc  vdc vss 20f
cvb   vbias vss 10f
cvd   vdrv vss 10f
.ends rect_core
