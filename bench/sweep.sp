sweep testbench: core with tank, store and load, stepped through 16 trim codes
* ---------------------------------------------------------------------------
* sweep.sp  reverse charge of the core against trim code
* ---------------------------------------------------------------------------
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include circuit/rect_active_diode.sp
.include circuit/rect_core.sp

* Gear integration, because trapezoidal steps ring on i(vsense) between the
* switch capacitance and the store and double the reverse charge.
.option method=gear

* ------------------------------------------------------------ core, store and load
xcore  la lb vcore vbias vdrv 0
+      code_a3 code_a2 code_a1 code_a0 code_b3 code_b2 code_b1 code_b0 gate_a gate_b rect_core
vsense vcore vdc 0
vbias  vdc vbias 0
vdrv   vdc vdrv 0
xstore vdc 0 sky130_fd_pr__cap_mim_m3_1 w=224 l=224
rload  vdc 0 15k

* ------------------------------------------------------------ reader field
* Starting field, close to where the controller settles at each supply.
.param induced = {vdd < 1.6 ? 0.217 : 0.28}
.param target  = {vdd}
vfield  field  0 1
vfollow follow 0 1
.include bench/reader.sp
vla     tank_a la 0
vlb     tank_b lb 0
.ic v(vdc)={vdd}

* ------------------------------------------------------------ trim codes
* Code 0 until first, then one code every dwell up to 15, both sides
* together. dwell holds six carrier cycles: the trim node settles in the
* first two and the last four are measured.
.param first  = 2u
.param dwell  = 0.45u
.param finish = {first + 15*dwell}
.csparam finish = {finish}
.csparam last_from = {finish - dwell}
vc3    cs3 0 pwl(0 0 {first+7*dwell} 0 {first+7*dwell+0.1n} {vdd})
vc2    cs2 0 pwl(0 0 {first+3*dwell} 0 {first+3*dwell+0.1n} {vdd} {first+7*dwell} {vdd} {first+7*dwell+0.1n} 0
+                {first+11*dwell} 0 {first+11*dwell+0.1n} {vdd})
vc1    cs1 0 pwl(0 0 {first+1*dwell} 0 {first+1*dwell+0.1n} {vdd} {first+3*dwell} {vdd} {first+3*dwell+0.1n} 0
+                {first+5*dwell} 0 {first+5*dwell+0.1n} {vdd} {first+7*dwell} {vdd} {first+7*dwell+0.1n} 0
+                {first+9*dwell} 0 {first+9*dwell+0.1n} {vdd} {first+11*dwell} {vdd} {first+11*dwell+0.1n} 0
+                {first+13*dwell} 0 {first+13*dwell+0.1n} {vdd})
vc0    cs0 0 pwl(0 0 {first} 0 {first+0.1n} {vdd} {first+1*dwell} {vdd} {first+1*dwell+0.1n} 0
+                {first+2*dwell} 0 {first+2*dwell+0.1n} {vdd} {first+3*dwell} {vdd} {first+3*dwell+0.1n} 0
+                {first+4*dwell} 0 {first+4*dwell+0.1n} {vdd} {first+5*dwell} {vdd} {first+5*dwell+0.1n} 0
+                {first+6*dwell} 0 {first+6*dwell+0.1n} {vdd} {first+7*dwell} {vdd} {first+7*dwell+0.1n} 0
+                {first+8*dwell} 0 {first+8*dwell+0.1n} {vdd} {first+9*dwell} {vdd} {first+9*dwell+0.1n} 0
+                {first+10*dwell} 0 {first+10*dwell+0.1n} {vdd} {first+11*dwell} {vdd} {first+11*dwell+0.1n} 0
+                {first+12*dwell} 0 {first+12*dwell+0.1n} {vdd} {first+13*dwell} {vdd} {first+13*dwell+0.1n} 0
+                {first+14*dwell} 0 {first+14*dwell+0.1n} {vdd})
rc3    cs3 cb3 1k
rc2    cs2 cb2 1k
rc1    cs1 cb1 1k
rc0    cs0 cb0 1k
xba3   cb3 0 0 vdc vdc code_a3 sky130_fd_sc_hd__buf_1
xba2   cb2 0 0 vdc vdc code_a2 sky130_fd_sc_hd__buf_1
xba1   cb1 0 0 vdc vdc code_a1 sky130_fd_sc_hd__buf_1
xba0   cb0 0 0 vdc vdc code_a0 sky130_fd_sc_hd__buf_1
xbb3   cb3 0 0 vdc vdc code_b3 sky130_fd_sc_hd__buf_1
xbb2   cb2 0 0 vdc vdc code_b2 sky130_fd_sc_hd__buf_1
xbb1   cb1 0 0 vdc vdc code_b1 sky130_fd_sc_hd__buf_1
xbb0   cb0 0 0 vdc vdc code_b0 sky130_fd_sc_hd__buf_1

.control
set num_threads=1
save v(la) v(lb) v(vdc) i(vsense) i(vla) i(vbias) i(vdrv) v(gate_a) v(gate_b) v(code_a3) v(code_a2) v(code_a1) v(code_a0)
+ v(code_b3) v(code_b2) v(code_b1) v(code_b0) v(amplitude)
* Nothing is kept before 0.5 us, while the tank rings up from rest, because
* its first zero crossings are not carrier cycles.
tran 0.2n $&finish 0.5u 0.2n

* ------------------------------------------------------------ waveforms for the post script
linearize v(la) v(lb) v(vdc) i(vsense) i(vla) i(vbias) i(vdrv) v(gate_a) v(gate_b) v(code_a3) v(code_a2) v(code_a1) v(code_a0) v(code_b3) v(code_b2) v(code_b1) v(code_b0)
set wr_singlescale
set wr_vecnames
wrdata sweep.dat v(la) v(lb) v(vdc) i(vsense) i(vla) i(vbias) i(vdrv) v(gate_a) v(gate_b) v(code_a3) v(code_a2) v(code_a1) v(code_a0) v(code_b3) v(code_b2) v(code_b1) v(code_b0)
setplot tran1

* ------------------------------------------------------------ store voltage in the last window
let vdc_last = -1
meas tran vdc_last avg v(vdc) from=$&last_from to=$&finish
if vdc_last < 0
  echo "error: store voltage not measured"
  quit 1
end

* ------------------------------------------------------------ bias and drive power in the last window
let ibias_last = -1
let idrv_last = -1
meas tran ibias_last avg i(vbias) from=$&last_from to=$&finish
meas tran idrv_last avg i(vdrv) from=$&last_from to=$&finish
if ibias_last < 0 | idrv_last < 0
  echo "error: bias or drive current not measured"
  quit 1
end
* Comparators, DACs and pre-drivers of both sides on vbias, final drivers on vdrv.
let core_bias_uw = ibias_last*vdc_last*1e6
let core_drive_uw = idrv_last*vdc_last*1e6
echo "core_bias_uw = $&core_bias_uw"
echo "core_drive_uw = $&core_drive_uw"

let amp_last = v(amplitude)[length(v(amplitude))-1]
echo "vdc_last_v = $&vdc_last"
echo "field_v = $&amp_last"
.endc
.end
