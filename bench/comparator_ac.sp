comparator ac testbench: edges of one active diode on the circuit's recorded ac
* ---------------------------------------------------------------------------
* comparator_ac.sp  comparator edges on the recorded circuit ac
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

* ------------------------------------------------------------ recorded ac
* Side A's la - vdc and port current over three carrier cycles at code 8, cut
* from the sweep bench at tt by bench/record_ac.py. The record starts and
* ends with la low, so the operating point is the armed comparator.
.param cycle  = {1/13.56e6}
.param record = {3*cycle}
afirst  %vd([first 0 ifirst 0]) first
asecond %vd([second 0 isecond 0]) second
athird  %vd([third 0 ithird 0]) third
.model first filesource (file="$ROOT/tests/cases/ac_code8_tt.pwl" amploffset=[0 0] amplscale=[1 1]
+      timeoffset=0 timescale=1 timerelative=false amplstep=false)
.model second filesource (file="$ROOT/tests/cases/ac_code8_tt.pwl" amploffset=[0 0] amplscale=[1 1]
+      timeoffset={record} timescale=1 timerelative=false amplstep=false)
.model third filesource (file="$ROOT/tests/cases/ac_code8_tt.pwl" amploffset=[0 0] amplscale=[1 1]
+      timeoffset={2*record} timescale=1 timerelative=false amplstep=false)

* The record is played three times and only the last pass is measured. The
* load mirror's gate pb creeps up by a few mV over the first cycles after
* the operating point, and the opening moves with it by up to 0.35 ns; by
* the third pass it has settled to within 0.01 ns. A file source holds no
* valid value outside its own span, hence the switch-over.
bac   acs vdc v = time < {record} ? v(first) : time < {2*record} ? v(second) : v(third)
bport iport 0 v = time < {record} ? v(ifirst) : time < {2*record} ? v(isecond) : v(ithird)

* 40 ohm is the recorded la - vdc over the port current while the switch
* conducts. The tank's far higher impedance is left out, because the record
* already holds the sag of la under the comparator's input current.
rac   acs ac 40

* ------------------------------------------------------------ code pins
vc3   c3s 0 {vdd}
vc2   c2s 0 0
vc1   c1s 0 0
vc0   c0s 0 0
rc3   c3s code3 1k
rc2   c2s code2 1k
rc1   c1s code1 1k
rc0   c0s code0 1k

* ------------------------------------------------------------ run length
.csparam cycle  = {cycle}
.csparam start  = {2*record}
.csparam finish = {3*record - 0.1n}

.control
set num_threads=1
save v(ac) v(acs) v(vdc) v(gate) v(iport) i(vbias)
tran 0.02n $&finish 0 0.05n

let acd = v(acs) - v(vdc)
let vsupply = -1
meas tran vsupply avg v(vdc) from=0 to=$&finish
let half = vsupply/2

* ------------------------------------------------------------ gate edges
let points = length(time)
let above = v(gate) gt half
let later = above[1,points-1]
let earlier = above[0,points-2]
let opened = later gt earlier
let closed = earlier gt later
let edge_time = time[1,points-1]

* ------------------------------------------------------------ edges in every cycle
* The counts come from a mean over the cycle's points and are rounded, as
* the mean times the length can fall just short of a whole number. Only the
* last pass (cycles 7 to 9) is timed.
*
* Closing from ac rising through vdc to the gate's fall through vdc/2.
* Opening from the recorded current's first fall through zero after that
* to the gate's rise through vdc/2. That zero comes where the recorded
* switch's own gate edge kicks the current, so at tt the opening lands
* close to it by construction.
let number = 0
while number < 9
  let cycle_no = number + 1
  let w0 = number*cycle
  let w1 = w0 + cycle
  let inside = (edge_time gt w0)*(edge_time le w1)
  let closings = nint(mean(closed*inside)*length(inside))
  let openings = nint(mean(opened*inside)*length(inside))
  if closings < 1 | openings < 1
    echo "error: cycle $&cycle_no has $&closings closings and $&openings openings"
    quit 1
  end

  if number >= 6
    let pass_no = number - 5
    set cycle_name = "$&pass_no"

    let tac = -1
    let tgc = -1
    meas tran tac when acd=0 rise=1 from=$&w0 to=$&w1
    meas tran tgc when v(gate)=$&half fall=1 from=$&w0 to=$&w1
    if tac < 0 | tgc < 0
      echo "error: closing edges of recorded cycle $&pass_no not found"
      quit 1
    end

    let tzero = -1
    let tgo = -1
    meas tran tzero when v(iport)=0 fall=1 from=$&tac to=$&w1
    meas tran tgo when v(gate)=$&half rise=1 from=$&tgc to=$&w1
    if tzero < 0 | tgo < 0
      echo "error: opening edges of recorded cycle $&pass_no not found"
      quit 1
    end

    let closing_ns = (tgc - tac)*1e9
    let opening_ns = (tgo - tzero)*1e9
    echo "closings{$cycle_name} = $&closings"
    echo "openings{$cycle_name} = $&openings"
    echo "closing{$cycle_name}_ns = $&closing_ns"
    echo "opening{$cycle_name}_ns = $&opening_ns"
  end
  let number = number + 1
end

* ------------------------------------------------------------ bias over the last pass
let ibias = -1
meas tran ibias avg i(vbias) from=$&start to=$&finish
if ibias < 0
  echo "error: bias current not measured"
  quit 1
end
let bias_ua = ibias*1e6
echo "bias_ua = $&bias_ua"
.endc
.end
