comparator testbench: static threshold, turn-off delay and bias current
* ---------------------------------------------------------------------------
* comparator.sp  threshold, delay and bias of one active diode
* ---------------------------------------------------------------------------

* ------------------------------------------------------------ supplies
vsup  vdc 0 {vdd}
vbias vdc vbias 0
vdrv  vdc vdrv 0

* ------------------------------------------------------------ device under test
xcmp  ac vbias vdrv trim gate 0 rect_comparator
xdac  vbias 0 code3 code2 code1 code0 trim rect_dac
* Gate load only. The switch sits across vdc so that ac carries nothing but
* the comparator's own input current.
xsw   vdc vdc gate rect_pswitch

* ------------------------------------------------------------ ac stimulus
* Per code: ac low to arm, high to close, a slow fall for the static
* threshold. Code 8 then repeats with a 7 mV/ns fall for the delay and a
* 50 mV/ns rise for the closing.
vac   acs 0 pwl(
+  0     0       0.5u   0        0.6u  {vdd+0.15}  1.0u  {vdd+0.15}  3.0u  {vdd-0.04}  3.1u  0
+  3.7u  0       3.8u   {vdd+0.15}  4.2u  {vdd+0.15}  6.2u  {vdd-0.04}  6.3u  0
+  6.9u  0       7.0u   {vdd+0.15}  7.4u  {vdd+0.15}  9.4u  {vdd-0.04}  9.5u  0
+  10.1u 0       10.2u  {vdd+0.1}   10.5u {vdd+0.1}   10.52286u {vdd-0.06}
+  10.8u {vdd-0.06}  10.9u 0       11.4u 0     11.45u {vdd-0.3}
+  11.462u {vdd+0.3}  11.6u {vdd+0.3}  11.7u 0  12u 0)
rac   acs ac 100

* ------------------------------------------------------------ code pins
* Codes 0, 8, 15, 8 in turn, switched while ac is low.
vc3   c3s 0 pwl(0 0 3.25u 0 3.2502u {vdd})
vc2   c2s 0 pwl(0 0 6.45u 0 6.4502u {vdd} 9.65u {vdd} 9.6502u 0)
vc1   c1s 0 pwl(0 0 6.45u 0 6.4502u {vdd} 9.65u {vdd} 9.6502u 0)
vc0   c0s 0 pwl(0 0 6.45u 0 6.4502u {vdd} 9.65u {vdd} 9.6502u 0)
rc3   c3s code3 1k
rc2   c2s code2 1k
rc1   c1s code1 1k
rc0   c0s code0 1k

.control
set num_threads=1
save v(ac) v(vdc) v(gate) i(vbias) i(vac)
tran 0.1n 12u 0 0.2n

let acd = v(ac) - v(vdc)
let vsupply = -1
meas tran vsupply avg v(vdc) from=0.1u to=0.5u
let half = vsupply/2

* ------------------------------------------------------------ switch closed before each ramp
let gon0 = 99
let gon8 = 99
let gon15 = 99
meas tran gon0 max v(gate) from=0.9u to=1.0u
meas tran gon8 max v(gate) from=4.1u to=4.2u
meas tran gon15 max v(gate) from=7.3u to=7.4u
if gon0 > 0.1 | gon8 > 0.1 | gon15 > 0.1
  echo "error: switch did not close before a ramp"
  quit 1
end

* ------------------------------------------------------------ static threshold
let tg0 = -1
let tg8 = -1
let tg15 = -1
meas tran tg0 when v(gate)=$&half rise=1 from=1.0u to=3.05u
meas tran tg8 when v(gate)=$&half rise=1 from=4.2u to=6.25u
meas tran tg15 when v(gate)=$&half rise=1 from=7.4u to=9.45u
if tg0 < 0 | tg8 < 0 | tg15 < 0
  echo "error: switch did not open on a slow ramp"
  quit 1
end
meas tran thr0 find acd at=tg0
meas tran thr8 find acd at=tg8
meas tran thr15 find acd at=tg15

* ------------------------------------------------------------ turn-off delay
* From ac - vdc crossing the code-8 static threshold to the gate crossing
* vdc/2, on a 7 mV/ns fall.
let gond = 99
meas tran gond max v(gate) from=10.4u to=10.5u
let tad = -1
let tgd = -1
meas tran tad when acd=$&thr8 fall=1 from=10.5u to=10.6u
meas tran tgd when v(gate)=$&half rise=1 from=10.5u to=10.6u
if gond > 0.1 | tad < 0 | tgd < 0
  echo "error: delay edges not found"
  quit 1
end

* ------------------------------------------------------------ closing delay
* From ac - vdc rising through zero at 50 mV/ns, as the tank drives it, to
* the gate crossing vdc/2.
let tac = -1
let tgc = -1
meas tran tac when acd=0 rise=1 from=11.4u to=11.6u
meas tran tgc when v(gate)=$&half fall=1 from=11.4u to=11.6u
if tac < 0 | tgc < 0
  echo "error: closing edges not found"
  quit 1
end
meas tran overshoot find acd at=tgc

* ------------------------------------------------------------ idle current
let ibias = -1
let iac = -1
meas tran ibias avg i(vbias) from=11.0u to=11.4u
meas tran iac avg i(vac) from=4.0u to=4.2u

let thr0_mv = thr0*1000
let thr8_mv = thr8*1000
let thr15_mv = thr15*1000
let lsb_mv = (thr15 - thr0)*1000/15
let delay_ns = (tgd - tad)*1e9
let bias_ua = ibias*1e6
let ac_input_ua = -iac*1e6
echo "thr0_mv = $&thr0_mv"
echo "thr8_mv = $&thr8_mv"
echo "thr15_mv = $&thr15_mv"
echo "lsb_mv = $&lsb_mv"
echo "delay_ns = $&delay_ns"
let closing_ns = (tgc - tac)*1e9
let closing_mv = overshoot*1000
echo "closing_ns = $&closing_ns"
echo "closing_mv = $&closing_mv"
echo "bias_ua = $&bias_ua"
echo "ac_input_ua = $&ac_input_ua"
.endc
.end
