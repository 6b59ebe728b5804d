* ---------------------------------------------------------------------------
* rect_cal_shell.sp  calibration controller with its analog boundary
* ---------------------------------------------------------------------------

.subckt rect_cal_shell clk por_n late vdd vss
+ code_a3 code_a2 code_a1 code_a0 code_b3 code_b2 code_b1 code_b0
+ sel_b latch_en cal_done

* ---------------------------------------------------------------- inputs
xin_clk   clk    vss vss vdd vdd clk_b   sky130_fd_sc_hd__buf_1
xin_por   por_n  vss vss vdd vdd por_b   sky130_fd_sc_hd__buf_1
xin_late  late   vss vss vdd vdd late_b  sky130_fd_sc_hd__buf_1

aadc [clk_b por_b late_b] [d_clk d_por d_late] rect_cal_adc

* ---------------------------------------------------------------- controller
* The image is built from rtl/rect_cal.sv into build/rtl by make.
acal [d_clk d_por d_late]
+    [d_a3 d_a2 d_a1 d_a0 d_b3 d_b2 d_b1 d_b0 d_sel d_en d_done] rect_cal_rtl

* ---------------------------------------------------------------- outputs
adac [d_a3 d_a2 d_a1 d_a0 d_b3 d_b2 d_b1 d_b0 d_sel d_en d_done]
+    [o_a3 o_a2 o_a1 o_a0 o_b3 o_b2 o_b1 o_b0 o_sel o_en o_done] rect_cal_dac

xout_a3   o_a3   vss vss vdd vdd code_a3  sky130_fd_sc_hd__buf_1
xout_a2   o_a2   vss vss vdd vdd code_a2  sky130_fd_sc_hd__buf_1
xout_a1   o_a1   vss vss vdd vdd code_a1  sky130_fd_sc_hd__buf_1
xout_a0   o_a0   vss vss vdd vdd code_a0  sky130_fd_sc_hd__buf_1
xout_b3   o_b3   vss vss vdd vdd code_b3  sky130_fd_sc_hd__buf_1
xout_b2   o_b2   vss vss vdd vdd code_b2  sky130_fd_sc_hd__buf_1
xout_b1   o_b1   vss vss vdd vdd code_b1  sky130_fd_sc_hd__buf_1
xout_b0   o_b0   vss vss vdd vdd code_b0  sky130_fd_sc_hd__buf_1
xout_sel  o_sel  vss vss vdd vdd sel_b    sky130_fd_sc_hd__buf_1
xout_en   o_en   vss vss vdd vdd latch_en sky130_fd_sc_hd__buf_1
xout_done o_done vss vss vdd vdd cal_done sky130_fd_sc_hd__buf_1

* ---------------------------------------------------------------- wire load
cwire_a3   code_a3  vss 5f
cwire_a2   code_a2  vss 5f
cwire_a1   code_a1  vss 5f
cwire_a0   code_a0  vss 5f
cwire_b3   code_b3  vss 5f
cwire_b2   code_b2  vss 5f
cwire_b1   code_b1  vss 5f
cwire_b0   code_b0  vss 5f
cwire_sel  sel_b    vss 5f
cwire_en   latch_en vss 5f
cwire_late late     vss 5f

* ---------------------------------------------------------------- bridges
* The bridges cannot follow the vdd pin, so their levels are taken from the
* corner supply. The output buffers restore the levels to vdd.
.model rect_cal_adc adc_bridge in_low={vdd/2} in_high={vdd/2}
.model rect_cal_dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ t_rise=100p t_fall=100p
.model rect_cal_rtl d_cosim simulation="ivlng"
+ sim_args=["$ROOT/build/rtl/rect_cal.vvp"]
.ends
