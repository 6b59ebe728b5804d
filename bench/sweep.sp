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
* Code 0 for 3 us, then one code every 0.6 us up to 15, both sides together.
vc3    cs3 0 pwl(0 0 7.2u 0 7.2001u {vdd})
vc2    cs2 0 pwl(0 0 4.8u 0 4.8001u {vdd} 7.2u {vdd} 7.2001u 0 9.6u 0 9.6001u {vdd})
vc1    cs1 0 pwl(0 0 3.6u 0 3.6001u {vdd} 4.8u {vdd} 4.8001u 0 6u 0 6.0001u {vdd}
+                7.2u {vdd} 7.2001u 0 8.4u 0 8.4001u {vdd} 9.6u {vdd} 9.6001u 0 10.8u 0 10.8001u {vdd})
vc0    cs0 0 pwl(0 0 3u 0 3.0001u {vdd} 3.6u {vdd} 3.6001u 0 4.2u 0 4.2001u {vdd}
+                4.8u {vdd} 4.8001u 0 5.4u 0 5.4001u {vdd} 6u {vdd} 6.0001u 0 6.6u 0 6.6001u {vdd}
+                7.2u {vdd} 7.2001u 0 7.8u 0 7.8001u {vdd} 8.4u {vdd} 8.4001u 0 9u 0 9.0001u {vdd}
+                9.6u {vdd} 9.6001u 0 10.2u 0 10.2001u {vdd} 10.8u {vdd} 10.8001u 0 11.4u 0 11.4001u {vdd})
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
tran 0.2n 12u 0.5u 0.2n

* ------------------------------------------------------------ waveforms for the post script
linearize v(la) v(lb) v(vdc) i(vsense) i(vla) i(vbias) i(vdrv) v(gate_a) v(gate_b) v(code_a3) v(code_a2) v(code_a1) v(code_a0) v(code_b3) v(code_b2) v(code_b1) v(code_b0)
set wr_singlescale
set wr_vecnames
wrdata sweep.dat v(la) v(lb) v(vdc) i(vsense) i(vla) i(vbias) i(vdrv) v(gate_a) v(gate_b) v(code_a3) v(code_a2) v(code_a1) v(code_a0) v(code_b3) v(code_b2) v(code_b1) v(code_b0)
setplot tran1

* ------------------------------------------------------------ store voltage in the last window
let vdc_last = -1
meas tran vdc_last avg v(vdc) from=11.5u to=12u
if vdc_last < 0
  echo "error: store voltage not measured"
  quit 1
end

* ------------------------------------------------------------ bias and drive power in the last window
let ibias_last = -1
let idrv_last = -1
meas tran ibias_last avg i(vbias) from=11.5u to=12u
meas tran idrv_last avg i(vdrv) from=11.5u to=12u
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
