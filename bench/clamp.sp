clamp bench: window, loop phase margin and field-on of rect_clamp
* ---------------------------------------------------------------------------
* clamp.sp  shunt clamp window, stability and field-on testbench
* ---------------------------------------------------------------------------
* The bench sets its own vdc operating points, so {vdd} is not used.

.param rload = 15k

* ---------------------------------------------------------------- reference
vref   vref_s  0  {vref} ac 1
rref   vref_s  vref  10k

* ---------------------------------------------------------------- window and loop
* The control section sweeps the current forced into vdc, finds where the
* shunt drain carries 2 uA and 2 mA beyond load and divider, and sets it
* there for the loop gain.
iin    0  vdc1  dc 0.2m
xst1   vdc1  0  sky130_fd_pr__cap_mim_m3_1 w=223.6 l=223.6
rld1   vdc1  0  {rload}
xbuf1  vdc1  0  0  vdc1  vdc1  porn1  sky130_fd_sc_hd__buf_1
xc1    vdc1  0  vref  porn1  rect_clamp

* ---------------------------------------------------------------- leakage at 1.8 V, draw at 1.5 V
vfix   fix_s  0  pwl(0 0 2u 1.8 20u 1.8 22u 1.5)
rfix   fix_s  vdc2  1
xst2   vdc2  0  sky130_fd_pr__cap_mim_m3_1 w=223.6 l=223.6
rld2   vdc2  0  {rload}
xbuf2  vdc2  0  0  vdc2  vdc2  porn2  sky130_fd_sc_hd__buf_1
xc2    vdc2  0  vref  porn2  rect_clamp

* ---------------------------------------------------------------- field-on
* 3.3 V behind 668 Ohm gives 2.13 mA at 1.88 V, which is 2 mA of shunt
* current beyond the load. The source ramps in 5 us, as the tank would.
vfld   fld_s  0  pwl(0 0 5u 3.3)
rfld   fld_s  vdc3  668
xst3   vdc3  0  sky130_fd_pr__cap_mim_m3_1 w=223.6 l=223.6
rld3   vdc3  0  {rload}
xpor3  vdc3  0  porn3  rect_por
xrst3  porn3  0  0  vdc3  vdc3  rst3  sky130_fd_sc_hd__buf_1
cwp3   porn3  0  5f
xc3    vdc3  0  vref  porn3  rect_clamp

* weak field, 1.65 V without any shunt, where a lifted shunt gate would stick
vwk    wk_s  0  pwl(0 0 5u 3.3)
rwk    wk_s  vdc4  15k
xst4   vdc4  0  sky130_fd_pr__cap_mim_m3_1 w=223.6 l=223.6
rld4   vdc4  0  {rload}
xpor4  vdc4  0  porn4  rect_por
xrst4  porn4  0  0  vdc4  vdc4  rst4  sky130_fd_sc_hd__buf_1
cwp4   porn4  0  5f
xc4    vdc4  0  vref  porn4  rect_clamp

.control
set num_threads=1

* A measure that finds nothing keeps the value set here, so the figure is
* then printed as -1 (999 for a leakage), outside every limit.

* ---------------------------------------------------------------- dc sweep
save v(vdc1) @m.xc1.xshunt.msky130_fd_pr__nfet_01v8[id]
dc iin 0.05m 2.4m 2u
let ish = @m.xc1.xshunt.msky130_fd_pr__nfet_01v8[id]
* shunt current against vdc for the datasheet's plot
set wr_singlescale
set wr_vecnames
wrdata clamp_dc.dat v(vdc1) ish
let i_2ua = -1
let i_2ma = -1
let vdc_2ma_v = -1
let vdc_2ua_v = -1
meas dc i_2ua when ish=2u
meas dc vdc_2ua_v find v(vdc1) when ish=2u
meas dc i_2ma when ish=2m
meas dc vdc_2ma_v find v(vdc1) when ish=2m
echo "vdc_2ua_v = $&vdc_2ua_v"
echo "vdc_2ma_v = $&vdc_2ma_v"
set i2ua = $&i_2ua
set i2ma = $&i_2ma

* ---------------------------------------------------------------- loop gain
* vref enters only at the OTA input, so with H = fb/vref closed-loop the
* loop gain is T = H/(1-H), with no break in the loop.
save v(xc1.fb) v(vref)
set pm2ua = -1
set pm2ma = -1
foreach point 2ua 2ma
  if $point = 2ua
    set iset = $i2ua
  else
    set iset = $i2ma
  end
  if $iset > 0
    alter iin dc = $iset
    ac dec 40 10 1g
    let h = v(xc1.fb)/v(vref)
    let tl = h/(1-h)
    let tmag = mag(tl)
    let tph = 180*cph(tl)/pi
    let f_unity = -1
    let ph_unity = -540
    meas ac f_unity when tmag=1 fall=1
    meas ac ph_unity find tph at=f_unity
    let pm = 180 + ph_unity
    let unity_khz = f_unity/1000
    echo "pm_{$point}_deg = $&pm"
    echo "unity_{$point}_khz = $&unity_khz"
    set pm{$point} = $&pm
  else
    echo "pm_{$point}_deg = -1"
  end
end
let pm_worst = $pm2ua
if $pm2ma < $pm2ua
  let pm_worst = $pm2ma
end
echo "phase_margin_deg = $&pm_worst"

* ---------------------------------------------------------------- transient
save v(vdc2) i(vfix) @m.xc2.xshunt.msky130_fd_pr__nfet_01v8[id]
save v(vdc3) v(porn3) @m.xc3.xshunt.msky130_fd_pr__nfet_01v8[id]
save v(vdc4) v(porn4)
tran 10n 40u

let shunt_a = 999e-6
let supply_a = 999e-6
meas tran shunt_a avg @m.xc2.xshunt.msky130_fd_pr__nfet_01v8[id] from=15u to=20u
meas tran supply_a avg i(vfix) from=15u to=20u
meas tran vfix_v avg v(vdc2) from=15u to=20u
let shunt_1v8_ua = 1e6*shunt_a
let clamp_1v8_total_ua = -1e6*supply_a - 1e6*vfix_v/15k
echo "shunt_1v8_ua = $&shunt_1v8_ua"
echo "clamp_1v8_total_ua = $&clamp_1v8_total_ua"
meas tran supply15_a avg i(vfix) from=35u to=40u
meas tran v15_v avg v(vdc2) from=35u to=40u
let clamp_1v5_total_ua = -1e6*supply15_a - 1e6*v15_v/15k
echo "clamp_1v5_total_ua = $&clamp_1v5_total_ua"

* Release is looked for once vdc passes 0.5 V, because below that por_n
* can sit near vdc/2 at ff_hot.
let t_rel = -1
let fieldon_ok = 0
meas tran t_on3 when v(vdc3)=0.5 rise=1
meas tran t_rel when v(porn3)=v(vdc3)*0.5 rise=1 td=t_on3
meas tran fieldon_vdc_v avg v(vdc3) from=35u to=40u
meas tran fieldon_peak_v max v(vdc3) from=0 to=40u
meas tran vmax_end max v(vdc3) from=30u to=40u
meas tran vmin_end min v(vdc3) from=30u to=40u
meas tran fieldon_shunt_a avg @m.xc3.xshunt.msky130_fd_pr__nfet_01v8[id] from=35u to=40u
let fieldon_ripple_mv = 1000*(vmax_end - vmin_end)
let fieldon_shunt_ma = 1000*fieldon_shunt_a
let fieldon_release_us = 1e6*t_rel

let t_weak = -1
meas tran t_on4 when v(vdc4)=0.5 rise=1
meas tran t_weak when v(porn4)=v(vdc4)*0.5 rise=1 td=t_on4
meas tran weakfield_vdc_v avg v(vdc4) from=35u to=40u
if t_rel > 0 & fieldon_vdc_v > 1.7 & fieldon_vdc_v < 1.95 & fieldon_ripple_mv < 10
  if t_weak > 0 & weakfield_vdc_v > 1.5
    let fieldon_ok = 1
  end
end
echo "fieldon_vdc_v = $&fieldon_vdc_v"
echo "fieldon_peak_v = $&fieldon_peak_v"
echo "fieldon_ripple_mv = $&fieldon_ripple_mv"
echo "fieldon_shunt_ma = $&fieldon_shunt_ma"
echo "fieldon_release_us = $&fieldon_release_us"
let weakfield_release_us = 1e6*t_weak
echo "weakfield_vdc_v = $&weakfield_vdc_v"
echo "weakfield_release_us = $&weakfield_release_us"
echo "fieldon_ok = $&fieldon_ok"
.endc
.end
