* ---------------------------------------------------------------------------
* rect_latch.sp  turn-off timing sampler with decision hold
* ---------------------------------------------------------------------------

.subckt rect_latch la lb vdc vss gate_a gate_b sel_b en late

* ---------------------------------------------------------------- track and hold
* Near vdc only the pFET passes, so the mux has no nFET. Both inputs are
* held on 0.5 pF before the tail switches, so that the pair's kickback is
* common mode whatever the source impedance of la or lb.
xsel_inv    sel_n  sel_b  vdc vss  rect_latch_inv
xhold_a     pass_a sel_n  x4  vdc vss  rect_latch_nand2
xhold_b     pass_b sel_b  x4  vdc vss  rect_latch_nand2
xhold_ref   pass_r vdc    x4  vdc vss  rect_latch_nand2
xpass_a     la     pass_a ac  vdc  sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.2 $ tracks la with 0.35 ns on 0.7 pF
xpass_b     lb     pass_b ac  vdc  sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.2 $ as xpass_a
xpass_ref   tap    pass_r ref vdc  sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.2 $ same charge injection as xpass_a
xdummy_ref  tap    vdc    ref vdc  sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.2 $ matches the off xpass_b on ac

* ---------------------------------------------------------------- null
* The reference is a tap 0.9% below vdc while en is high. Part of the step
* is lost to the held pair's own systematic offset, and the trip lands at
* -5.5 mV at 1.5 V, the fall of ac 1 ns after a zero-current turn-off
* (vdc x (1 - cos(wt))). The ratio scales with vdc as that fall does.
xnull_top   vdc    tap    vss      sky130_fd_pr__res_high_po_0p35 l=3 $ 3.9 kOhm, sets the trip point
xnull_bot   tap    sink   vss      sky130_fd_pr__res_high_po_0p35 l=434 $ 433 kOhm, 3.4 uA while en is high
xnull_en    sink   en     vss  vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ under 0.5% of xnull_bot when on
cwire_tap   tap    vss    2f $ wire load

* ---------------------------------------------------------------- hold capacitors
xstore_ac   ac     vss    sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5 $ 0.5 pF, keeps the held inputs from flipping the pair
xstore_ref  ref    vss    sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5 $ as xstore_ac
* wire load
cwire_ac    ac     vss    4f
cwire_ref   ref    vss    4f

* ---------------------------------------------------------------- edge select
* x is high while the selected pFET is off and en is high.
xnand_a     pick_a gate_a en sel_n vdc vss  rect_latch_nand3
xnand_b     pick_b gate_b en sel_b vdc vss  rect_latch_nand3
xnand_pick  x      pick_a pick_b vdc vss    rect_latch_nand2

* ---------------------------------------------------------------- sampling delay
* About 1 ns from gate-off to the hold edge. The input switches open at x4,
* two stages ahead of the tail, so no kickback reaches la or lb.
xdly_inv1   x1     x      vdc vss  rect_latch_inv
xdly_res    x1     x2     vss      sky130_fd_pr__res_high_po_0p35 l=4 $ 5 kOhm, sets 1.0 ns at tt with the gates
xdly_cap    x2     vss             sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ 50 fF
xdly_inv2   x3     x2     vdc vss  rect_latch_inv
xdly_inv3   x4     x3     vdc vss  rect_latch_inv
xdly_inv4   x5     x4     vdc vss  rect_latch_inv
xdly_inv5   x6     x5     vdc vss  rect_latch_inv
xdly_inv6   clk    x6     vdc vss  rect_latch_inv_x4
cwire_clk   clk    vss    3f $ wire load

* ---------------------------------------------------------------- StrongARM
xtail       tail   clk    vss  vss  sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ decision within 60 ns at ss_cold with 0.5 mV overdrive
xin_ac      p      ac     tail vss  sky130_fd_pr__nfet_01v8 w=64 l=0.5 nf=8 ad=9.28 as=11.6 pd=70.3 ps=87.9 $ 32 um2, dVgs sigma about 1.5 mV in kit draws, w/l 128 for gain
xin_ref     q      ref    tail vss  sky130_fd_pr__nfet_01v8 w=64 l=0.5 nf=8 ad=9.28 as=11.6 pd=70.3 ps=87.9 $ as xin_ac
xcross_np   outp   outn   p    vss  sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ l=0.5 for matching
xcross_nq   outn   outp   q    vss  sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ as xcross_np
xcross_pp   outp   outn   vdc  vdc  sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ l=0.5 for matching
xcross_pq   outn   outp   vdc  vdc  sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ as xcross_pp
xpre_outp   outp   clk    vdc  vdc  sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unequal reset charge is offset, so l=0.5
xpre_outn   outn   clk    vdc  vdc  sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unequal reset charge is offset, so l=0.5
xpre_p      p      clk    vdc  vdc  sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unequal reset charge is offset, so l=0.5
xpre_q      q      clk    vdc  vdc  sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unequal reset charge is offset, so l=0.5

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
