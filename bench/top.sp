merganser-rect whole circuit from field-on
* ---------------------------------------------------------------------------
* top.sp  whole circuit from field-on, calibration and PCE
* ---------------------------------------------------------------------------

.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include circuit/rect_active_diode.sp
.include circuit/rect_core.sp
.include circuit/rect_cal_shell.sp
.include circuit/rect_top.sp

* Gear integration, because trapezoidal steps ring on the switch current
* between the switch capacitance and the store.
.option method=gear

* KLU factors this matrix in about two thirds of the time of the default
* solver, with the same codes and figures.
.option klu

* ---------------------------------------------------------------- reader
* With follow = 1 the induced voltage follows the controller that holds
* vdc at target. With follow = 0 it is held at induced from field-on.

.param follow  = 1
.param induced = 0.23
.param target  = 1.5
.param finish  = 24u
.param dip_at  = 1
.param dip_us  = 3
.param settle_us = 1000
.param average_us = 2
.csparam finish = {finish}
.csparam settle = {settle_us*1u}
.csparam average = {average_us*1u}
.tran 0.2n {finish} 0 0.2n

* The field dips out at dip_at for dip_us only in the reset recovery run.
vfield  field  0 pwl(0 0 1n 1 {dip_at} 1 {dip_at+10n} 0 {dip_at+dip_us*1u} 0 {dip_at+dip_us*1u+10n} 1)
* the controller starts after the store has charged, to avoid wind-up
vfollow follow 0 pwl(0 0 6u 0 6.001u {follow})
.include bench/reader.sp

* ---------------------------------------------------------------- IP
vin   tank_a la 0
vout  vout_pin vdc 0
vbias vdc vbias_pin 0
vdrv  vdc vdrv_pin 0
xtop  la tank_b vout_pin vdc vbias_pin vdrv_pin 0 ref_pin clk_pin rect_top

* reference and clock through source resistors
vref  ref_source 0 0.9
rref  ref_source ref_pin 10k
vclk  clk_source 0 pulse(0 {target} 17.3n 1n 1n 72.75n 147.49n)
rclk  clk_source clk_pin 1k

* load
vload vdc load 0
rload load 0 15k

.save v(field) v(la) v(tank_b) i(vin) i(vout) v(vdc) i(vload) i(vbias) i(vdrv) v(amplitude)
.save v(xtop.gate_a) v(xtop.gate_b) v(xtop.por_n) v(xtop.cal_done)
.save v(xtop.latch_en) v(xtop.sel_b) v(xtop.late)
.save v(xtop.code_a3) v(xtop.code_a2) v(xtop.code_a1) v(xtop.code_a0)
.save v(xtop.code_b3) v(xtop.code_b2) v(xtop.code_b1) v(xtop.code_b0)

* ---------------------------------------------------------------- run

.control
set num_threads=1
* ngspice cuts trtol from 7 to 1 for the whole circuit once it holds an
* XSPICE device (the controller). The 0.2 ns step limit sets the step, so
* the usual 7 is restored.
set xtrtol=7
set wr_singlescale
set wr_vecnames
option noinit

* The run ends settle_us after cal_done rises, or at finish. cal_done is
* judged against 1 V, above what a gate can give before the reset releases.
stop when v(xtop.cal_done) > 1
run
let done_at = time[length(time) - 1]
let limit = done_at + settle
if done_at < finish
  delete all
  if limit < finish
    stop when time > $&limit
  end
  resume
end

let hold_to = time[length(time) - 1]
let hold_from = hold_to - average
meas tran induced_v avg v(amplitude) from=$&hold_from to=$&hold_to
echo "induced_v = $&induced_v"

let field    = v(field)
let la       = v(la)
let lb       = v(tank_b)
let iin      = i(vin)
let iout     = i(vout)
let vdc      = v(vdc)
let iload    = i(vload)
let ibias    = i(vbias)
let idrv     = i(vdrv)
let gate_a   = v(xtop.gate_a)
let gate_b   = v(xtop.gate_b)
let por_n    = v(xtop.por_n)
let cal_done = v(xtop.cal_done)
let latch_en = v(xtop.latch_en)
let sel_b    = v(xtop.sel_b)
let late     = v(xtop.late)
let code_a3  = v(xtop.code_a3)
let code_a2  = v(xtop.code_a2)
let code_a1  = v(xtop.code_a1)
let code_a0  = v(xtop.code_a0)
let code_b3  = v(xtop.code_b3)
let code_b2  = v(xtop.code_b2)
let code_b1  = v(xtop.code_b1)
let code_b0  = v(xtop.code_b0)
wrdata top.dat field la lb iin iout vdc iload ibias idrv gate_a gate_b por_n cal_done latch_en sel_b late code_a3 code_a2 code_a1 code_a0 code_b3 code_b2 code_b1 code_b0
.endc

.end
