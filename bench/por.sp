por bench: release level, hysteresis and start-up of rect_por
* ---------------------------------------------------------------------------
* por.sp  power-on reset release and start-up testbench
* ---------------------------------------------------------------------------
* The bench sets its own supplies, so {vdd} is not used.

* ---------------------------------------------------------------- slow ramp
* 9 mV/us up to 1.8 V and back to 0.8 V, slow against the POR's response
* of about 1 us
vramp  src_r  0  pwl(0 0 200u 1.8 400u 0.8)
rramp  src_r  vdc_r  2k
xcr    vdc_r  0  sky130_fd_pr__cap_mim_m3_1 w=223.6 l=223.6
xramp  vdc_r  0  por_r  rect_por
xldr   por_r  0  0  vdc_r  vdc_r  buf_r  sky130_fd_sc_hd__buf_1
cwr    por_r  0  5f

* ---------------------------------------------------------------- start-up step
* empty store, supply stepped to 1.5 V in 1 us (startup_us counts from the
* start of the step)
vstep  src_s  0  pwl(0 0 1u 1.5)
rstep  src_s  vdc_s  2k
xcs    vdc_s  0  sky130_fd_pr__cap_mim_m3_1 w=223.6 l=223.6
xstep  vdc_s  0  por_s  rect_por
xlds   por_s  0  0  vdc_s  vdc_s  buf_s  sky130_fd_sc_hd__buf_1
cws    por_s  0  5f

.control
set num_threads=1
save v(vdc_r) v(por_r) v(vdc_s) v(por_s) i(vstep)
tran 20n 400u

* A measure that finds nothing keeps the value set here, and every figure
* that depends on it is then printed as -1, outside every limit.
let t_low = -1
let t_rise = -1
let t_fall = -1
let t_start = -1
let release_v = -1
let fall_v = -1
let held_max_ratio = -1
let high_min_v = -1
let held_ok = 0
let startup_us = -1
let idle_ua = -1

* release and hold
meas tran t_low when v(vdc_r)=0.4 rise=1
meas tran t_rise when v(por_r)=v(vdc_r)*0.5 rise=1 td=t_low
meas tran t_fall when v(por_r)=v(vdc_r)*0.5 fall=1 td=200u
if t_rise > 0
  meas tran release_v find v(vdc_r) at=t_rise
  let t_hold = t_rise - 5u
  let ratio = v(por_r)/v(vdc_r)
  meas tran held_max_ratio max ratio from=t_low to=t_hold
  let t_high = t_rise + 5u
  meas tran high_min_v min v(por_r) from=t_high to=200u
end
if t_fall > 0
  meas tran fall_v find v(vdc_r) at=t_fall
end

* por_n below a quarter of vdc from vdc 0.4 V to 45 mV short of release,
* and above 1 V from 45 mV past release to the top of the ramp
if held_max_ratio >= 0 & held_max_ratio < 0.25 & high_min_v > 1
  let held_ok = 1
end
let hysteresis_mv = -1
if t_rise > 0 & t_fall > 0
  let hysteresis_mv = 1000*(release_v - fall_v)
end

* start-up and idle current, from the transient
* Below about 0.25 V at ff_hot no gate on vdc is defined and por_n can sit
* near vdc/2, so release is looked for from vdc 0.4 V only.
meas tran t_low_s when v(vdc_s)=0.4 rise=1
meas tran t_start when v(por_s)=v(vdc_s)*0.5 rise=1 td=t_low_s
if t_start > 0
  let startup_us = 1e6*t_start
end
meas tran idle_a avg i(vstep) from=300u to=400u
let idle_ua = -1e6*idle_a

echo "release_v = $&release_v"
echo "fall_v = $&fall_v"
echo "hysteresis_mv = $&hysteresis_mv"
echo "held_max_ratio = $&held_max_ratio"
echo "high_min_v = $&high_min_v"
echo "held_ok = $&held_ok"
echo "startup_us = $&startup_us"
echo "idle_ua = $&idle_ua"
.endc
.end
