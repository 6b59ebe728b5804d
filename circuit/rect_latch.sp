* ---------------------------------------------------------------------------
* rect_latch.sp  turn-off timing sampler with decision hold
* ---------------------------------------------------------------------------

.subckt rect_latch la lb vdc vss gate_a gate_b sel_b en late

* ---------------------------------------------------------------- track and hold
* Near vdc only the pFET passes, so the mux has no nFET. Both inputs are
* held before the tail switches, so that the pair's kickback is common mode
* whatever the source impedance of la or lb. Tracking resumes only once
* clk_n is high, after the pair has reset, so the reset kick cancels the
* evaluation kick on the held nodes.
xsel_inv    sel_n  sel_b  vdc vss  rect_latch_inv
xhold_a     pass_a sel_n  x4  clk_n vdc vss  rect_latch_nand3_x4
xhold_b     pass_b sel_b  x4  clk_n vdc vss  rect_latch_nand3_x4
xpass_a     la     pass_a ac  vdc  sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.2 ps=25.7 $ tracks la within 0.15 ns on 0.35 pF
xpass_b     lb     pass_b ac  vdc  sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.2 ps=25.7 $ as xpass_a

* ---------------------------------------------------------------- reference
* The reference tracks vdc through a copy of the input switch and its
* driver, and is held at the gate-off edge, 0.77 ns ahead of the input.
xref_inv    x_n    x      vdc vss  rect_latch_inv
xref_hold   pass_r vdc    x_n    clk_n  vdc vss  rect_latch_nand3_x4
xpass_ref   vdc    pass_r ref vdc  sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.2 ps=25.7 $ same charge injection as xpass_a
xdummy_ref  vdc    vdc    ref vdc  sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.2 ps=25.7 $ matches the off xpass_b on ac

* ---------------------------------------------------------------- null
* Between the two hold edges the reference cap discharges through xnull_res,
* a step of vdc times that interval over the RC. The rest of the null is
* the lag of ac behind the falling la at the hold edge. At tt the trip lies
* between codes 6 and 7, next to the best-PCE code, and the search keeps the
* highest code that reads late.
xnull_res   ref    sink   vss      sky130_fd_pr__res_high_po_0p35 l=330 $ 330 kOhm, sets the null with the 0.35 pF on ref
xnull_start sink   x      open vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ on from the gate-off edge
xnull_stop  open   x4     vss  vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ off once ac is held

* ---------------------------------------------------------------- hold capacitors
xstore_ac   ac     vss    sky130_fd_pr__cap_mim_m3_1 w=11 l=11 $ 0.25 pF, twice the pair's gate, tracks la within 0.15 ns
xstore_ref  ref    vss    sky130_fd_pr__cap_mim_m3_1 w=11 l=11 $ as xstore_ac
* wire load
cwire_ac    ac     vss    4f
cwire_ref   ref    vss    4f

* ---------------------------------------------------------------- edge select
* x is high while the selected pFET is off and en is high.
xnand_a     pick_a gate_a en sel_n vdc vss  rect_latch_nand3
xnand_b     pick_b gate_b en sel_b vdc vss  rect_latch_nand3
xnand_pick  x      pick_a pick_b vdc vss    rect_latch_nand2

* ---------------------------------------------------------------- sampling delay
* About 1.25 ns from gate-off to the hold edge at tt, and the clock 0.3 ns
* later, so no kickback reaches la or lb. The delay acts on the gate-off
* edge only: on the gate-on edge x4 and clk follow x at once, so that the
* held nodes track for the whole conduction window, 3.5 ns at code 15.
xdly_inv1   x1     x      vdc vss  rect_latch_inv
xdly_res    x1     x2     vss      sky130_fd_pr__res_high_po_0p35 l=4 $ 5 kOhm, sets the delay with the gates
xdly_cap    x2     vss             sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ 50 fF
xdly_inv2   x3     x2     vdc vss  rect_latch_inv
xdly_hold   x4     x      x3     vdc vss  rect_latch_nand2
xdly_inv4   x5     x4     vdc vss  rect_latch_inv
xdly_inv5   x6     x5     vdc vss  rect_latch_inv
xdly_inv6   x7     x6     vdc vss  rect_latch_inv
xdly_inv7   x8     x7     vdc vss  rect_latch_inv
xdly_inv8   x9     x8     vdc vss  rect_latch_inv
xdly_inv9   x10    x9     vdc vss  rect_latch_inv
xdly_inv10  x11    x10    vdc vss  rect_latch_inv
xdly_clk    clk_p  x      x11    vdc vss  rect_latch_nand2
xdly_drv    clk    clk_p  vdc vss  rect_latch_inv_x4
xclk_inv    clk_n  clk    vdc vss  rect_latch_inv
cwire_clk   clk    vss    3f $ wire load

* ---------------------------------------------------------------- StrongARM
xtail       tail   clk    vss  vss  sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ decision within 60 ns at ss_cold with 0.5 mV overdrive
xin_ac      p      ac     tail vss  sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=4 ad=4.64 as=6.96 pd=35.2 ps=52.7 $ 16 um2 for about 2 mV sigma, its gate charge is most of the draw
xin_ref     q      ref    tail vss  sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=4 ad=4.64 as=6.96 pd=35.2 ps=52.7 $ as xin_ac
xcross_np   outp   outn   p    vss  sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ l=0.5 for matching
xcross_nq   outn   outp   q    vss  sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ as xcross_np
xcross_pp   outp   outn   vdc  vdc  sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ l=0.5 for matching
xcross_pq   outn   outp   vdc  vdc  sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ as xcross_pp
xpre_outp   outp   clk    vdc  vdc  sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unequal reset charge is offset, so l=0.5
xpre_outn   outn   clk    vdc  vdc  sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unequal reset charge is offset, so l=0.5
xpre_p      p      clk    vdc  vdc  sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unequal reset charge is offset, so l=0.5
xpre_tail   tail   clk    vdc  vdc  sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ tail at vdc in reset, so the held inputs see no slow kick
xpre_q      q      clk    vdc  vdc  sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unequal reset charge is offset, so l=0.5

* ---------------------------------------------------------------- decision hold
* outp and outn see one inverter each, never the SR latch itself, because
* a gate whose load follows the held state gives the latch hysteresis.
xbuf_p      set_r  outp   vdc vss  rect_latch_inv
xbuf_n      set_l  outn   vdc vss  rect_latch_inv
xhold_set   hold   set_r  hold_n  vdc vss  rect_latch_nor2
xhold_reset hold_n set_l  hold    vdc vss  rect_latch_nor2
xout        late   hold_n vdc vss rect_latch_inv_x4
.ends

* ---------------------------------------------------------------- gates
.subckt rect_latch_inv y a vdd vss
* unit gate, pFET twice the nFET for equal edges
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends

.subckt rect_latch_inv_x4 y a vdd vss
* four units, drives the tail gate and the late net
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 nf=2 ad=0.487 as=0.974 pd=3.94 ps=7.88
xn y a vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=2 ad=0.244 as=0.487 pd=2.26 ps=4.52
.ends

.subckt rect_latch_nand2 y a b vdd vss
* nFETs doubled for the two-high stack
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xna y a mid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xnb mid b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
.ends

.subckt rect_latch_nor2 y a b vdd vss
* pFETs doubled for the two-high stack
xpa y a mid vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94
xpb mid b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94
xna y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnb y b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends

.subckt rect_latch_nand3 y a b c vdd vss
* nFETs tripled for the three-high stack
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xpc y c vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xna y a m1 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.365 as=0.365 pd=3.1 ps=3.1
xnb m1 b m2 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.365 as=0.365 pd=3.1 ps=3.1
xnc m2 c vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.365 as=0.365 pd=3.1 ps=3.1
.ends

.subckt rect_latch_nand3_x4 y a b c vdd vss
* four units, drives the hold switches
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 nf=2 ad=0.487 as=0.974 pd=3.94 ps=7.88
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 nf=2 ad=0.487 as=0.974 pd=3.94 ps=7.88
xpc y c vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 nf=2 ad=0.487 as=0.974 pd=3.94 ps=7.88
xna y a m1 vss sky130_fd_pr__nfet_01v8 w=5.04 l=0.15 nf=2 ad=0.731 as=1.46 pd=5.62 ps=11.2
xnb m1 b m2 vss sky130_fd_pr__nfet_01v8 w=5.04 l=0.15 nf=2 ad=0.731 as=1.46 pd=5.62 ps=11.2
xnc m2 c vss vss sky130_fd_pr__nfet_01v8 w=5.04 l=0.15 nf=2 ad=0.731 as=1.46 pd=5.62 ps=11.2
.ends
