power-good detector thresholds, delay and supply current
.include $ROOT/cells/cs_core.spice

* fast slope: 0.8 V/us at 400 mV input, 10 mV/us at 300 mV
.param slope = {vdd > 0.35 ? 0.8e6 : 1e4}
.param tfast = 17.1m

* slow ramp through 1 MOhm, storage capacitor
vslow slow 0 pwl(0 0 10m 1.0 11m 0.9 12m 0.9 17m 0.4)
rslow slow vout 1meg
xstore vout 0 cap_cmim w=115.4u l=115.4u

* fast ramp switched in after the slow cycle
vfast fast 0 pwl(0 0.4 {tfast} 0.4 {tfast + 0.7/slope} 1.1)
vgate gate 0 pwl(0 0 17.04m 0 17.05m 1)
sfast fast vout gate 0 fastpath
.model fastpath sw vt=0.5 vh=0.1 ron=1k roff=1e15

* detector with its current sensed
vsense vout vdet 0
xdut vdet ready 0 cs_detect

* ready load: stop inputs of the core, its supply at VSS so the ring stays still
xcore 0 ready ph1 ph2 0 cs_core
xroute ready 0 cparasitic c=20f

.tran 10u 17.8m uic
.save v(vout) v(ready) i(vsense)

.control
run
let edge = v(ready) - v(vout)/2
let rise_v = -1
let fall_v = -1
let hyst_mv = -1
let delay_us = -1
let slope_error_pct = -1
let ready_low_mv = -1
let supply_na = -1

meas tran t_up when edge=0 rise=1
meas tran t_down when edge=0 fall=1
meas tran rise_v find v(vout) at=t_up
meas tran fall_v find v(vout) at=t_down
let hyst_mv = (rise_v - fall_v) * 1000

let above = rise_v + 0.01
let below = rise_v - 0.01
meas tran t_rise1 when v(vout)=$&below rise=1
meas tran t_rise2 when v(vout)=$&above rise=1
let above = fall_v + 0.01
let below = fall_v - 0.01
meas tran t_fall1 when v(vout)=$&above fall=1 td=11m
meas tran t_fall2 when v(vout)=$&below fall=1 td=11m
let error_rise = abs(0.02 / (t_rise2 - t_rise1) / 100 - 1) * 100
let error_fall = abs(0.02 / (t_fall2 - t_fall1) / 100 - 1) * 100
let slope_error_pct = max(error_rise, error_fall)

meas tran t_low when v(vout)=$&fall_v rise=1
meas tran ready_max max v(ready) from=0 to=t_low
let ready_low_mv = ready_max * 1000

meas tran supply avg i(vsense) from=11.5m to=12m
let supply_na = supply * 1e9

meas tran t_cross when v(vout)=$&rise_v rise=1 td=17.05m
meas tran t_ready when edge=0 rise=1 td=17.05m
let delay_us = (t_ready - t_cross) * 1e6

echo "rise_v = $&rise_v"
echo "fall_v = $&fall_v"
echo "hyst_mv = $&hyst_mv"
echo "delay_us = $&delay_us"
echo "slope_error_pct = $&slope_error_pct"
echo "ready_low_mv = $&ready_low_mv"
echo "supply_na = $&supply_na"
.endc
.end
