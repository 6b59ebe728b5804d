merganser-rect whole circuit from field-on
* ---------------------------------------------------------------------------
* top.sp  whole circuit from field-on, calibration and PCE
* ---------------------------------------------------------------------------

.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include circuit/rect_active_diode.sp
.include circuit/rect_core.sp
.include circuit/rect_cal_shell.sp
.include circuit/rect_top.sp

* ---------------------------------------------------------------- reader
* ngspice cannot load the controller's Icarus image twice in one process,
* so both runs share one transient. The field follows the controller until
* settle, is switched off while the store is emptied, and comes back at
* restart held at the value found.

.param induced = 0.23
.param target  = 1.5
.param settle  = 24u
.param restart = 27u
.param finish  = 51u

.csparam settle  = {settle}
.tran 0.2n {finish} 0 0.2n

vfield  field  0 pwl(0 0 1n 1 {settle} 1 {settle+1n} 0 {restart} 0 {restart+1n} 1)
vfollow follow 0 pwl(0 1 {settle} 1 {settle+1n} 0)
.include bench/reader.sp

* store emptied between the runs, outside the IP
sempty vdc 0 empty 0 discharge
vempty empty 0 pwl(0 0 {settle+100n} 0 {settle+101n} 1 {restart-200n} 1 {restart-199n} 0)
.model discharge sw vt=0.5 vh=0.1 ron=20 roff=1e12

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
.save v(xtop.code_a3) v(xtop.code_a2) v(xtop.code_a1) v(xtop.code_a0)
.save v(xtop.code_b3) v(xtop.code_b2) v(xtop.code_b1) v(xtop.code_b0)

* ---------------------------------------------------------------- run

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option noinit
run

let hold_from = settle - 2e-6
meas tran induced_v avg v(amplitude) from=$&hold_from to=$&settle
if induced_v < 0.05
  echo "top: the first run found no field"
  quit 1
end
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
let code_a3  = v(xtop.code_a3)
let code_a2  = v(xtop.code_a2)
let code_a1  = v(xtop.code_a1)
let code_a0  = v(xtop.code_a0)
let code_b3  = v(xtop.code_b3)
let code_b2  = v(xtop.code_b2)
let code_b1  = v(xtop.code_b1)
let code_b0  = v(xtop.code_b0)
wrdata top.dat field la lb iin iout vdc iload ibias idrv gate_a gate_b por_n cal_done code_a3 code_a2 code_a1 code_a0 code_b3 code_b2 code_b1 code_b0
.endc

.end
