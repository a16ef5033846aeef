power-good detector thresholds at 100 V/s
.include $ROOT/cells/cs_core.spice

* 1 fA per volt on every node: the detector's picoampere nodes stop the run without it, and
* a lower shunt moves them
.option rshunt=1e15

* storage node ramped through 100 kOhm, up from 0 V and down again, so that the detector's current
* bends the ramp by a few percent at most
vramp ramp 0 pwl(0 0 10m 1.0 11m 1.0 17m 0.4)
rramp ramp vout 100k
xstore vout 0 cap_cmim w=115.4u l=115.4u

xdut vout ready 0 cs_detect

* ready load: stop inputs of the core, its supply at VSS so the ring stays still
xcore 0 ready ph1 ph2 0 cs_core
xroute ready 0 cparasitic c=10f

* a 1 us step limit: longer steps stop the run at the regenerative edge under mismatch
.tran 10u 17m 0 1u
.save v(vout) v(ready)

.control
run
let edge = v(ready) - v(vout)/2

* edges armed once VOUT has passed 0.3 V, past the detector's power-up
meas tran t_up when edge=0 rise=1 td=3m
meas tran t_down when edge=0 fall=1 td=11m
meas tran rise_v find v(vout) at=t_up
meas tran fall_v find v(vout) at=t_down
let hyst_mv = (rise_v - fall_v) * 1000

* ramp slope on VOUT within 10 mV of each threshold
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

* power-up: highest READY until VOUT is 20 mV short of the rising threshold
let armed = rise_v - 0.02
meas tran t_armed when v(vout)=$&armed rise=1
meas tran ready_max max v(ready) from=0 to=t_armed
let ready_low_mv = ready_max * 1000

echo "rise_v = $&rise_v"
echo "fall_v = $&fall_v"
echo "hyst_mv = $&hyst_mv"
echo "slope_error_pct = $&slope_error_pct"
echo "ready_low_mv = $&ready_low_mv"
.endc
.end
