rect_cal_shell search against a known switching point
* ---------------------------------------------------------------------------
* cal.sp  successive-approximation search in the ngspice shell
* ---------------------------------------------------------------------------

.include circuit/rect_cal_shell.sp

* ---------------------------------------------------------------- stimulus
.param t_por  = 1u
.param t_stop = 14u

vsup   sup    0   {vdd}
rsup   sup    vdd 1
cstore vdd    0   100p

* 6.78 MHz logic clock and the power-on reset release
vclk   clk_src 0  pulse(0 {vdd} 50n 500p 500p {73.75n-500p} 147.5n)
vpor   por_src 0  pwl(0 0 {t_por} 0 {t_por+10n} {vdd})
rclk   clk_src clk   1k
rpor   por_src por_n 1k

* ---------------------------------------------------------------- latch stand-in
* Switching points lie between codes 5 and 6 (side A) and 11 and 12 (side B),
* so late is high while the code under trim is at or below 5 or 11.
blate  late_src 0 v = {vdd} * ((1 - u(v(sel_b) - {vdd/2})) * u(5.5 - (
+   8*u(v(code_a3) - {vdd/2}) + 4*u(v(code_a2) - {vdd/2}) +
+   2*u(v(code_a1) - {vdd/2}) +   u(v(code_a0) - {vdd/2})))
+   + u(v(sel_b) - {vdd/2}) * u(11.5 - (
+   8*u(v(code_b3) - {vdd/2}) + 4*u(v(code_b2) - {vdd/2}) +
+   2*u(v(code_b1) - {vdd/2}) +   u(v(code_b0) - {vdd/2}))))
rlate  late_src late 10k
clate  late     0    20f

* ---------------------------------------------------------------- DUT and loads
xdut clk por_n late vdd 0 code_a3 code_a2 code_a1 code_a0
+    code_b3 code_b2 code_b1 code_b0 sel_b latch_en cal_done rect_cal_shell

* gate loads of the DAC switches and the latch
cload_a3 code_a3 0 10f
cload_a2 code_a2 0 10f
cload_a1 code_a1 0 10f
cload_a0 code_a0 0 10f
cload_b3 code_b3 0 10f
cload_b2 code_b2 0 10f
cload_b1 code_b1 0 10f
cload_b0 code_b0 0 10f
cload_sel sel_b  0 10f
cload_en latch_en 0 10f
cload_done cal_done 0 10f

.tran 1n {t_stop}

.control
set num_threads=1
save v(vdd) v(cal_done) v(latch_en) v(sel_b) v(code_a3) v(code_a2) v(code_a1) v(code_a0)
+ v(code_b3) v(code_b2) v(code_b1) v(code_b0)
run

let half = v(vdd)[0]/2
let t_end = 13.9e-6

* ---------------------------------------------------------------- end of search
let t_done = -1
meas tran t_done when v(cal_done)=$&half rise=1
if t_done < 1e-6
  echo "cal: cal_done never rose after the reset release"
  quit 1
end

* ---------------------------------------------------------------- codes
let bit = vector(8)
let a3 = -1
let a2 = -1
let a1 = -1
let a0 = -1
let b3 = -1
let b2 = -1
let b1 = -1
let b0 = -1
let en_end = -1
meas tran a3 find v(code_a3) at=$&t_end
meas tran a2 find v(code_a2) at=$&t_end
meas tran a1 find v(code_a1) at=$&t_end
meas tran a0 find v(code_a0) at=$&t_end
meas tran b3 find v(code_b3) at=$&t_end
meas tran b2 find v(code_b2) at=$&t_end
meas tran b1 find v(code_b1) at=$&t_end
meas tran b0 find v(code_b0) at=$&t_end
meas tran en_end find v(latch_en) at=$&t_end
if a3 < 0 or a2 < 0 or a1 < 0 or a0 < 0 or b3 < 0 or b2 < 0 or b1 < 0 or b0 < 0 or en_end < 0
  echo "cal: a code or latch_en could not be read at the end"
  quit 1
end

let code_a = 8*(a3 gt half) + 4*(a2 gt half) + 2*(a1 gt half) + (a0 gt half)
let code_b = 8*(b3 gt half) + 4*(b2 gt half) + 2*(b1 gt half) + (b0 gt half)
let cal_us = (t_done - 1e-6)*1e6
let ok = (code_a = 5) and (code_b = 11) and (en_end lt half)

echo "code_a = $&code_a"
echo "code_b = $&code_b"
echo "cal_us = $&cal_us"
echo "ok = $&ok"
.endc
.end
