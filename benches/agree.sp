cold-start charge pump, time from a 0.5 V preset to READY for the model's agreement

* thermoelectric generator
vteg teg 0 pwl(0 0 10u {vdd})
rteg teg vin 10

xdut vin vout ready 0 coldstart

* storage node and converter bias
xstore vout 0 cap_cmim w=115.45u l=115.45u
iload vout 0 dc 0.5n

* VOUT held at the preset while VIN settles and the ring runs, then released
.param release = {release}
vpreset preset 0 0.5
vhold hold 0 pwl(0 1 {release} 1 {release + 100n} 0)
shold preset vout hold 0 holdpath
.model holdpath sw vt=0.5 vh=0.1 ron=1 roff=1e15

* READY against half of VOUT, for the stop only
bsense rel 0 v=v(ready)-0.5*v(vout)

.save v(vin) v(vout) v(ready) v(rel) v(hold) v(xdut.xchain.ph1)

* shunt and gmin as in the closed-loop bench, which stopped with "timestep too small" without them
.option rshunt=1e15
.option gmin=1e-14
.tran 5u {stop} 0 {step}

.control
* stop once READY has risen; the point budget bounds a run in which it never does
stop when v(rel) > 0.1
stop after {budget}
run
write agree.raw
.endc
.end
