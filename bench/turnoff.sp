turnoff testbench: side A threshold and turn-off delay of the core at codes 0, 8 and 15
* ---------------------------------------------------------------------------
* turnoff.sp  threshold and delay at the core's own ports
* ---------------------------------------------------------------------------
.include circuit/rect_active_diode.sp
.include circuit/rect_core.sp

.option method=gear

* ------------------------------------------------------------ supplies
vsup  vdc 0 {vdd}
vbias vdc vbias 0
vdrv  vdc vdrv 0

* ------------------------------------------------------------ device under test
xcore la lb vdc vbias vdrv 0
+     code_a3 code_a2 code_a1 code_a0 code_b3 code_b2 code_b1 code_b0 gate_a gate_b rect_core

* ------------------------------------------------------------ la stimulus
* la is forced, so the switch carries whatever la - vdc drives through it
* and the comparator sees exactly the stimulus. A slow fall gives the static
* threshold, then twelve carrier-like cycles rise at 50 mV/ns through vdc and
* fall at 7 mV/ns through it, as the closed switch sees near the current
* zero in the sweep at tt. The trim node and the bias references take about
* ten cycles to settle, so the twelfth cycle is measured.
vslow las lac pwl(0 0 0.1u 0 0.15u {vdd+0.15} 0.3u {vdd+0.15} 1.3u {vdd-0.08} 1.35u 0)
vcyc  lac 0 pwl(0 0 18n {vdd} 21n {vdd+0.15} 23n {vdd+0.15} 53n {vdd-0.06} 60n 0 73.746n 0) td=1.5u r=0
rla   las la 1
vlb   lb 0 0

* ------------------------------------------------------------ codes
.param b3 = 0
.param b2 = 0
.param b1 = 0
.param b0 = 0
vc3   code_a3 0 {b3*vdd}
vc2   code_a2 0 {b2*vdd}
vc1   code_a1 0 {b1*vdd}
vc0   code_a0 0 {b0*vdd}
vd3   code_b3 0 {vdd}
vd2   code_b2 0 0
vd1   code_b1 0 0
vd0   code_b0 0 0

.control
set num_threads=1
save v(la) v(vdc) v(gate_a) v(xcore.xa.trim)
let first = 1.5u
let last = 1.5u + 11*73.746n
let finish = 1.5u + 12*73.746n

foreach code 0 8 15
  if $code = 0
    alterparam b3 = 0
    alterparam b2 = 0
    alterparam b1 = 0
    alterparam b0 = 0
  end
  if $code = 8
    alterparam b3 = 1
    alterparam b2 = 0
    alterparam b1 = 0
    alterparam b0 = 0
  end
  if $code = 15
    alterparam b3 = 1
    alterparam b2 = 1
    alterparam b1 = 1
    alterparam b0 = 1
  end
  reset
  tran 0.1n 2.385u 0 0.1n

  let acd = v(la) - v(vdc)
  let vsupply = -1
  meas tran vsupply avg v(vdc) from=0.05u to=0.1u
  let half = vsupply/2

* ------------------------------------------------------------ static threshold
  let gon = 99
  meas tran gon max v(gate_a) from=0.25u to=0.3u
  let tgs = -1
  meas tran tgs when v(gate_a)=$&half rise=1 from=0.3u to=1.34u
  if gon > 0.1 | tgs < 0
    echo "error: code $code switch did not close and open on the slow fall"
    quit 1
  end
  let thr = 99
  meas tran thr find acd at=tgs
  if thr > 1
    echo "error: code $code static threshold not measured"
    quit 1
  end

* ------------------------------------------------------------ first and last carrier cycle
  let tz1 = -1
  let to1 = -1
  let tz = -1
  let to = -1
  let tr = -1
  let tc = -1
  let stop1 = first + 73.746n
  meas tran tz1 when acd=0 fall=1 from=$&first to=$&stop1
  meas tran to1 when v(gate_a)=$&half rise=1 from=$&first to=$&stop1
  meas tran tz when acd=0 fall=1 from=$&last to=$&finish
  meas tran to when v(gate_a)=$&half rise=1 from=$&last to=$&finish
  meas tran tr when acd=0 rise=1 from=$&last to=$&finish
  meas tran tc when v(gate_a)=$&half fall=1 from=$&last to=$&finish
  if tz1 < 0 | to1 < 0 | tz < 0 | to < 0 | tr < 0 | tc < 0
    echo "error: code $code edges of a carrier cycle not found"
    quit 1
  end
* ------------------------------------------------------------ trim node in the last cycle
  let dthr = 99
  let trim_mean = -1
  let trim_max = -1
  let trim_min = -1
  let trim_open = -1
  meas tran dthr find acd at=to
  meas tran trim_mean avg v(xcore.xa.trim) from=$&last to=$&finish
  meas tran trim_max max v(xcore.xa.trim) from=$&last to=$&finish
  meas tran trim_min min v(xcore.xa.trim) from=$&last to=$&finish
  meas tran trim_open find v(xcore.xa.trim) at=to
  if dthr > 1 | trim_mean < 0 | trim_max < 0 | trim_min < 0 | trim_open < 0
    echo "error: code $code trim node or opening point not measured"
    quit 1
  end

  let thr_mv = thr*1000
  let dthr_mv = dthr*1000
  let delay_ns = (to - tz)*1e9
  let delay_first_ns = (to1 - tz1)*1e9
  let closing_ns = (tc - tr)*1e9
  let trim_drop_mv = (vsupply - trim_mean)*1000
  let trim_swing_mv = (trim_max - trim_min)*1000
  let trim_open_mv = (trim_open - trim_mean)*1000
  echo "thr{$code}_mv = $&thr_mv"
  echo "dthr{$code}_mv = $&dthr_mv"
  echo "delay{$code}_ns = $&delay_ns"
  echo "delay_first{$code}_ns = $&delay_first_ns"
  echo "closing{$code}_ns = $&closing_ns"
  echo "trim_drop{$code}_mv = $&trim_drop_mv"
  echo "trim_swing{$code}_mv = $&trim_swing_mv"
  echo "trim_open{$code}_mv = $&trim_open_mv"
end
.endc
.end
