rect_latch trip point, decision delay and draw
* ---------------------------------------------------------------------------
* latch.sp  sampling latch trip point, delay and draw
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------- timing
.param period  = 73.7n
.param gate_on = 15n
.param edge    = 200p
.param walk_a  = 60
.param walk_b  = 30
.param t_b     = {walk_a*period}
.param t_idle  = {(walk_a+walk_b)*period}
.param t_stop  = {t_idle + 12*period}
.param span    = 30m
.param start   = -20m

* ---------------------------------------------------------------- supply
* The store and a 1 ohm feed stand in for the rectifier output.
vsup  sup   0   {vdd}
rsup  sup   vdc 1
cstore vdc  0   100p

* ---------------------------------------------------------------- ac inputs
* Each side walks ac - vdc from -20 mV to +10 mV, slowly against the carrier,
* so every decision sees a known level. A 100 ohm feed and 2 pF stand in for
* the coil node.
vla   la_src 0  pwl(0 {vdd+start} {t_b} {vdd+start+span} {t_stop} {vdd+start+span})
vlb   lb_src 0  pwl(0 {vdd+start} {t_b} {vdd+start} {t_idle} {vdd+start+span} {t_stop} {vdd+start+span})
rla   la_src la 100
rlb   lb_src lb 100
cla   la    0  2p
clb   lb    0  2p

* ---------------------------------------------------------------- gate edges
* Gate low is the switch conducting. Side B runs half a carrier cycle later,
* and sel_b moves while gate_b is low so that the switch-over makes no clock.
vga   ga_src 0  pulse(0 {vdd} {20n+gate_on} {edge} {edge} {period-gate_on-edge} {period})
vgb   gb_src 0  pulse(0 {vdd} {20n+gate_on+period/2} {edge} {edge} {period-gate_on-edge} {period})
rga   ga_src gate_a 500
rgb   gb_src gate_b 500
cga   gate_a 0  50f
cgb   gate_b 0  50f

* ---------------------------------------------------------------- controls
vsel  sel_src 0 pwl(0 0 {t_b+60n} 0 {t_b+60n+edge} {vdd})
ven   en_src  0 pwl(0 {vdd} {t_idle+20n} {vdd} {t_idle+20n+edge} 0)
rsel  sel_src sel_b 1k
ren   en_src  en    1k
cload late 0 5f

xdut la lb vdc 0 gate_a gate_b sel_b en late rect_latch

.tran 20p {t_stop}

.control
set num_threads=1
save v(vdc) v(la) v(lb) v(gate_a) v(gate_b) v(late) v(xdut.clk) v(xdut.pass_r) i(vsup)
run

let vdd_now = v(vdc)[0]
let half = vdd_now/2
let period = 73.7e-9
let t_first = 35e-9

* ---------------------------------------------------------------- walk
* For cycle k: the gate-off edge, the hold edge of the input switches,
* ac - vdc at that edge, and late just before the next gate-off edge.
let cycles = 90
let delta = vector(cycles)
let decision = vector(cycles)
let clock_at = vector(cycles)
let delay_clk = vector(cycles)
let k = 0
while k < cycles
  let t_edge_min = t_first + k*period - 5e-9
  let t_next = t_first + (k+1)*period - 5e-9
  let tg = -1
  let tc = -1
  let dv = -1
  if k < 60
    meas tran tg when v(gate_a)=$&half rise=1 from=$&t_edge_min
    meas tran tc when v(xdut.pass_r)=$&half rise=1 from=$&tg
    meas tran dv find v(la) at=$&tc
  else
    meas tran tg when v(gate_b)=$&half rise=1 from=$&t_edge_min
    meas tran tc when v(xdut.pass_r)=$&half rise=1 from=$&tg
    meas tran dv find v(lb) at=$&tc
  end
  if tg < 0
    echo "latch: no gate-off edge in cycle $&k"
    quit 1
  end
  if tc < tg
    echo "latch: no hold edge after the gate-off edge of cycle $&k"
    quit 1
  end
  if dv < 0
    echo "latch: no input level at the hold edge of cycle $&k"
    quit 1
  end
  let dvdc = 0
  meas tran dvdc find v(vdc) at=$&tc
  let delta[k] = dv - dvdc
  let lv = -1
  meas tran lv find v(late) at=$&t_next
  let decision[k] = lv gt half
  let clock_at[k] = tc
  let delay_clk[k] = tc - tg
  let k = k + 1
end

* ---------------------------------------------------------------- trip points
* Walks rise in ac, so late must fall exactly once on each side.
let trip_a = 1
let trip_b = 1
let flips_a = 0
let flips_b = 0
let flip_at = 0
let k = 1
while k < cycles
  if k <> 60 and decision[k] <> decision[k-1]
    if k < 60
      let flips_a = flips_a + 1
      let trip_a = (delta[k] + delta[k-1])/2
      let flip_at = k
    else
      let flips_b = flips_b + 1
      let trip_b = (delta[k] + delta[k-1])/2
    end
  end
  let k = k + 1
end
if flips_a <> 1
  echo "latch: late changed $&flips_a times on the side A walk, expected once"
  quit 1
end
if flips_b <> 1
  echo "latch: late changed $&flips_b times on the side B walk, expected once"
  quit 1
end
if decision[0] = 0
  echo "latch: side A did not start late at -20 mV"
  quit 1
end

* null of a zero-current turn-off, sampled after the measured delay
let sample_delay = mean(delay_clk)
let null_v = -vdd_now*(1 - cos(2*pi*13.56e6*sample_delay))

* ---------------------------------------------------------------- decision delay
* From the latch clock to late falling, at the flip, where the overdrive is least.
let t_hold = clock_at[flip_at]
let t_clock = -1
meas tran t_clock when v(xdut.clk)=$&half rise=1 from=$&t_hold
let t_late = -1
meas tran t_late when v(late)=$&half fall=1 from=$&t_clock
if t_late < t_clock
  echo "latch: late did not fall after the clock of the flip"
  quit 1
end

* ---------------------------------------------------------------- draw
* en high over the side A walk, en low over the last ten cycles
let i_en = 0
let i_idle = 0
meas tran i_en avg i(vsup) from=$&t_first to=4.0e-6
let t_idle_from = t_first + 92*period
let t_idle_to = t_first + 101*period
meas tran i_idle avg i(vsup) from=$&t_idle_from to=$&t_idle_to

let trip_a_mv = (trip_a - null_v)*1e3
let trip_b_mv = (trip_b - null_v)*1e3
let offset_mv = trip_a*1e3
let null_mv = null_v*1e3
let sample_delay_ns = sample_delay*1e9
let decision_ns = (t_late - t_clock)*1e9
let draw_en_uw = -i_en*vdd_now*1e6
let draw_idle_nw = -i_idle*vdd_now*1e9

echo "trip_mv = $&trip_a_mv"
echo "trip_b_mv = $&trip_b_mv"
echo "offset_mv = $&offset_mv"
echo "null_mv = $&null_mv"
echo "sample_delay_ns = $&sample_delay_ns"
echo "decision_ns = $&decision_ns"
echo "draw_en_uw = $&draw_en_uw"
echo "draw_idle_nw = $&draw_idle_nw"
.endc
.end
