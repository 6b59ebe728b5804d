* ---------------------------------------------------------------------------
* rect_top.sp  rectifier with store, latch, reset, clamp and controller
* ---------------------------------------------------------------------------
* vout, vbias and vdrv are tied to vdc by the level above. They are brought
* out apart so that the switch current, the bias and the gate drive can be
* measured on their own.

.subckt rect_top la lb vout vdc vbias vdrv vss vref clk

* power path and trimmed comparators
xcore la lb vout vbias vdrv vss
+ code_a3 code_a2 code_a1 code_a0 code_b3 code_b2 code_b1 code_b0 gate_a gate_b
+ rect_core

* calibration
xlatch la lb vbias vss gate_a gate_b sel_b latch_en late rect_latch
xcal clk por_n late vbias vss
+ code_a3 code_a2 code_a1 code_a0 code_b3 code_b2 code_b1 code_b0
+ sel_b latch_en cal_done
+ rect_cal_shell

* supervision
xpor   vbias vss por_n      rect_por
xclamp vbias vss vref por_n rect_clamp

* store, 100 pF at 2 fF/um2
xstore vdc vss sky130_fd_pr__cap_mim_m3_1 w=250 l=200

* wire loads, estimated from a 300 um by 200 um floorplan
cw_gate_a  gate_a  vss 20f
cw_gate_b  gate_b  vss 20f
cw_late    late    vss 10f
cw_por     por_n   vss 10f
cw_sel     sel_b   vss 10f
cw_enable  latch_en vss 10f
cw_code_a3 code_a3 vss 8f
cw_code_a2 code_a2 vss 8f
cw_code_a1 code_a1 vss 8f
cw_code_a0 code_a0 vss 8f
cw_code_b3 code_b3 vss 8f
cw_code_b2 code_b2 vss 8f
cw_code_b1 code_b1 vss 8f
cw_code_b0 code_b0 vss 8f

.ends rect_top
