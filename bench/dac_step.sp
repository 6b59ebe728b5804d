dac_step testbench: side A static threshold of the core at each of the 16 trim codes
* ---------------------------------------------------------------------------
* dac_step.sp  trim step at the comparator input
* ---------------------------------------------------------------------------
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include circuit/rect_active_diode.sp
.include circuit/rect_core.sp

* ------------------------------------------------------------ supplies
* A quiet supply, because the threshold is a static figure.
vsup  vdc 0 {vdd}
vbias vdc vbias 0
vdrv  vdc vdrv 0

* ------------------------------------------------------------ core as in rect_top
xcore la lb vdc vbias vdrv 0
+     code_a3 code_a2 code_a1 code_a0 code_b3 code_b2 code_b1 code_b0 gate_a gate_b rect_core

* ------------------------------------------------------------ la stimulus
* One window of 1.5 us per code. la is pulled low to arm the one-pulse
* logic while the code changes, rises through vdc so that the switch
* closes, and falls through the threshold at 0.25 mV/ns, so that the switch
* opens on a falling current as in the circuit. A DC sweep is not used,
* because the closed switch pulls a resistive source back through the
* threshold and the sweep then has no unique answer. la is forced through
* 1 Ohm for the same reason.
.param window = 1.5u
vslow las lac pulse({vdd-0.1} {vdd+0.15} 0.2u 0.1u 1u 0.1u {window})
varm  lac 0   pulse({-vdd} 0 0.15u 10n 10n {window-0.17u} {window})
rla   las la 1
vlb   lb 0 0

* ------------------------------------------------------------ codes
* Side A counts up through the controller's output buffers once a window,
* switched while la is low. Side B is held at 8.
vc0   cs0 0 pulse(0 {vdd} {1*window+0.05u} 1n 1n {1*window} {2*window})
vc1   cs1 0 pulse(0 {vdd} {2*window+0.05u} 1n 1n {2*window} {4*window})
vc2   cs2 0 pulse(0 {vdd} {4*window+0.05u} 1n 1n {4*window} {8*window})
vc3   cs3 0 pulse(0 {vdd} {8*window+0.05u} 1n 1n {8*window} {16*window})
xba3  cs3 0 0 vdc vdc code_a3 sky130_fd_sc_hd__buf_1
xba2  cs2 0 0 vdc vdc code_a2 sky130_fd_sc_hd__buf_1
xba1  cs1 0 0 vdc vdc code_a1 sky130_fd_sc_hd__buf_1
xba0  cs0 0 0 vdc vdc code_a0 sky130_fd_sc_hd__buf_1
vd3   code_b3 0 {vdd}
vd2   code_b2 0 0
vd1   code_b1 0 0
vd0   code_b0 0 0

.csparam supply = {vdd}
.csparam window = {window}

.control
set num_threads=1
save v(la) v(vdc) v(xcore.xa.xcmp.cmp)
tran 0.5n 24u 0 1n
let half = supply/2
let acd = v(la) - v(vdc)
let thr = vector(16)

* ------------------------------------------------------------ threshold at each code
* The threshold is la - vdc where the comparator's first inverter output
* falls through half the supply on the slow fall.
let code = 0
while code < 16
  let begin = code*window + 0.3u
  let end = code*window + 1.35u
  let tcross = -1
  meas tran tcross when v(xcore.xa.xcmp.cmp)=$&half fall=1 from=$&begin to=$&end
  if tcross < 0
    echo "error: no threshold found at code $&code"
    quit 1
  end
  let found = -1
  meas tran found find acd at=$&tcross
  if found < -0.5
    echo "error: no threshold read at code $&code"
    quit 1
  end
  let thr[code] = found*1000
  let found_mv = found*1000
  set name = "thr_c{$&code}_mv"
  echo "$name = $&found_mv"
  let code = code + 1
end

* ------------------------------------------------------------ steps
let step = vector(15)
let k = 0
while k < 15
  let step[k] = thr[k+1] - thr[k]
  let k = k + 1
end
let span = thr[15] - thr[0]
let mean_step = span/15
let max_step = vecmax(step)
let min_step = vecmin(step)
let step_first = step[0]
let step_mid = step[7]
let step_last = step[14]
echo "mean_step_mv = $&mean_step"
echo "max_step_mv = $&max_step"
echo "min_step_mv = $&min_step"
echo "step_0_1_mv = $&step_first"
echo "step_7_8_mv = $&step_mid"
echo "step_14_15_mv = $&step_last"
echo "span_mv = $&span"
.endc
.end
