core testbench: drawn core with store and load, field holding vdc at 1.5 V, codes at 8
* ---------------------------------------------------------------------------
* core.sp  PCE of the core alone at trim code 8
* ---------------------------------------------------------------------------
.include circuit/rect_active_diode.sp
.include circuit/rect_core.sp

* Gear integration, because trapezoidal steps ring on i(vsense) between the
* switch capacitance and the store.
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
* The field follows vdc to 1.5 V at every corner, then holds from 3.5 us so
* that the window from 4 us sees a fixed induced voltage.
.param induced = 0.217
.param target  = 1.5
vfield  field  0 1
vfollow follow 0 pwl(0 1 3.5u 1 3.51u 0)
.include bench/reader.sp
vla     tank_a la 0
vlb     tank_b lb 0
.ic v(vdc)=1.5

* ------------------------------------------------------------ codes at 8
rc3    vdc code_a3 1k
rc2    0   code_a2 1k
rc1    0   code_a1 1k
rc0    0   code_a0 1k
rd3    vdc code_b3 1k
rd2    0   code_b2 1k
rd1    0   code_b1 1k
rd0    0   code_b0 1k

.control
set num_threads=1
save v(la) v(lb) v(vdc) i(vsense) i(vla) i(vbias) i(vdrv) v(gate_a) v(gate_b) v(amplitude)
tran 0.1n 5u 3.5u 0.1n

linearize v(la) v(lb) v(vdc) i(vsense) i(vla) i(vbias) i(vdrv) v(gate_a) v(gate_b)
set wr_singlescale
set wr_vecnames
wrdata core.dat v(la) v(lb) v(vdc) i(vsense) i(vla) i(vbias) i(vdrv) v(gate_a) v(gate_b)
setplot tran1

let amp_last = v(amplitude)[length(v(amplitude))-1]
echo "field_v = $&amp_last"
.endc
.end
