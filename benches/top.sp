cold-start charge pump, closed loop from a 0.5 V preset
.include $ROOT/cells/coldstart.spice

* thermoelectric generator
vteg teg 0 pwl(0 0 10u {vdd})
rteg teg vin 10

xdut vin vout ready 0 coldstart

* storage node and converter bias
xstore vout 0 cap_cmim w=115.45u l=115.45u
iload vout 0 dc 0.5n

.ic v(vout)=0.5

* pump and detector nodes, for the device stress
.include $ROOT/benches/stress_nodes.inc

.tran 5u 60m

.control
* stop at the third rise of READY
stop when v(ready) > 0.45
run
delete all
stop when v(ready) < 0.1
resume
delete all
stop when v(ready) > 0.45
resume
delete all
stop when v(ready) < 0.1
resume
delete all
stop when v(ready) > 0.45
resume
write top.raw
.endc
.end
