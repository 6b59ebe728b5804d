truth testbench: latch decisions against the core's own turn-off
* ---------------------------------------------------------------------------
* truth.sp  latch decision against the core's own turn-off
* ---------------------------------------------------------------------------
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include circuit/rect_active_diode.sp
.include circuit/rect_core.sp

* Gear integration, because trapezoidal steps ring on i(vsense) between the
* switch capacitance and the store.
.option method=gear

* ---------------------------------------------------------------- timing
* One code every five controller clocks, with en high for the second clock
* as the controller has it. The clock runs 0.1% fast of two carrier cycles,
* as in the whole-circuit bench, so the enable window creeps along the
* carrier phase.
.param side    = 0
.param clock   = 147.49n
.param step    = {5*clock}
.param settle  = 3u
.param edge    = 100p
.param finish  = {settle + 16*step + 50n}

* ---------------------------------------------------------------- core, latch, store and load
xcore  la lb vcore vbias vdrv 0
+      code_a3 code_a2 code_a1 code_a0 code_b3 code_b2 code_b1 code_b0 gate_a gate_b rect_core
vsense vcore vdc 0
vbias  vdc vbias 0
vdrv   vdc vdrv 0
vlatch vdc vlatch_pin 0
xlatch la lb vlatch_pin 0 gate_a gate_b sel_b en late rect_latch
xstore vdc 0 sky130_fd_pr__cap_mim_m3_1 w=250 l=200
vload  vdc load 0
rload  load 0 15k

* wire loads as in the whole circuit
cw_gate_a gate_a 0 20f
cw_gate_b gate_b 0 20f
cw_late   late   0 15f
cw_sel    sel_b  0 15f
cw_enable en     0 15f

* synchroniser input
xsync  late 0 0 vdc vdc late_sync sky130_fd_sc_hd__buf_1

* ---------------------------------------------------------------- reader field
.param induced = {vdd < 1.6 ? 0.217 : 0.28}
.param target  = {vdd}
vfield  field  0 1
vfollow follow 0 1
.include bench/reader.sp
vin     tank_a la 0
vlb     tank_b lb 0
.ic v(vdc)={vdd}

* ---------------------------------------------------------------- codes, select and enable
* The stepped side (side 0 is A) counts 0 to 15 from the end of the settling
* time, the other side stays at code 8. Each bit is a square wave of its own
* weight, and all of them reach the core through kit buffers.
vca0   pa0 0 pulse(0 {(1-side)*vdd} {settle+step}   {edge} {edge} {step-edge}   {2*step})
vca1   pa1 0 pulse(0 {(1-side)*vdd} {settle+2*step} {edge} {edge} {2*step-edge} {4*step})
vca2   pa2 0 pulse(0 {(1-side)*vdd} {settle+4*step} {edge} {edge} {4*step-edge} {8*step})
vca3   pa3 0 pulse({side*vdd} {vdd} {settle+8*step} {edge} {edge} {8*step-edge} {16*step})
vcb0   pb0 0 pulse(0 {side*vdd}     {settle+step}   {edge} {edge} {step-edge}   {2*step})
vcb1   pb1 0 pulse(0 {side*vdd}     {settle+2*step} {edge} {edge} {2*step-edge} {4*step})
vcb2   pb2 0 pulse(0 {side*vdd}     {settle+4*step} {edge} {edge} {4*step-edge} {8*step})
vcb3   pb3 0 pulse({(1-side)*vdd} {vdd} {settle+8*step} {edge} {edge} {8*step-edge} {16*step})
vsel   psel 0 {side*vdd}
ven    pen  0 pulse(0 {vdd} {settle+clock} {edge} {edge} {clock-edge} {step})

ra0    pa0  ia0  1k
ra1    pa1  ia1  1k
ra2    pa2  ia2  1k
ra3    pa3  ia3  1k
rb0    pb0  ib0  1k
rb1    pb1  ib1  1k
rb2    pb2  ib2  1k
rb3    pb3  ib3  1k
rsel   psel isel 1k
ren    pen  ien  1k

xba0   ia0  0 0 vdc vdc code_a0 sky130_fd_sc_hd__buf_1
xba1   ia1  0 0 vdc vdc code_a1 sky130_fd_sc_hd__buf_1
xba2   ia2  0 0 vdc vdc code_a2 sky130_fd_sc_hd__buf_1
xba3   ia3  0 0 vdc vdc code_a3 sky130_fd_sc_hd__buf_1
xbb0   ib0  0 0 vdc vdc code_b0 sky130_fd_sc_hd__buf_1
xbb1   ib1  0 0 vdc vdc code_b1 sky130_fd_sc_hd__buf_1
xbb2   ib2  0 0 vdc vdc code_b2 sky130_fd_sc_hd__buf_1
xbb3   ib3  0 0 vdc vdc code_b3 sky130_fd_sc_hd__buf_1
xbsel  isel 0 0 vdc vdc sel_b   sky130_fd_sc_hd__buf_1
xben   ien  0 0 vdc vdc en      sky130_fd_sc_hd__buf_1

* ---------------------------------------------------------------- run
.csparam finish = {finish}
.csparam side = {side}

.control
set num_threads=1
save v(la) v(lb) v(vdc) i(vsense) i(vin) i(vlatch) i(vload) v(gate_a) v(gate_b)
+ v(en) v(sel_b) v(late) v(xlatch.pass_a) v(xlatch.pass_b)
+ v(code_a3) v(code_a2) v(code_a1) v(code_a0) v(code_b3) v(code_b2) v(code_b1) v(code_b0)
tran 0.1n $&finish 0.5u 0.1n

set wr_singlescale
set wr_vecnames
let isense = i(vsense)
let iin    = i(vin)
let ilatch = i(vlatch)
let iload  = i(vload)
wrdata truth.dat v(la) v(lb) v(vdc) isense iin ilatch iload v(gate_a) v(gate_b) v(en) v(sel_b) v(late)
+ v(xlatch.pass_a) v(xlatch.pass_b) v(code_a3) v(code_a2) v(code_a1) v(code_a0)
+ v(code_b3) v(code_b2) v(code_b1) v(code_b0)
echo "side = $&side"
.endc
.end
