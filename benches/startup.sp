cold-start charge pump, start-up from an empty storage node
.include $ROOT/cells/coldstart.spice

* thermoelectric generator
vteg teg 0 pwl(0 0 10u {vdd})
rteg teg vin 10

xdut vin vout ready 0 coldstart

* storage node and converter bias
xstore vout 0 cap_cmim w=115.45u l=115.45u
iload vout 0 dc 0.5n

.save v(vin) v(vout) v(ready)
.tran 5u 60m uic

.control
* stop once READY has risen and fallen again, past the peak
stop when v(ready) > 0.45
run
delete all
stop when v(ready) < 0.1
resume
write startup.raw
.endc
.end
