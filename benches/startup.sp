cold-start charge pump, start-up from an empty storage node
.include $ROOT/cells/coldstart.spice

* thermoelectric generator
vteg teg 0 pwl(0 0 10u {vdd})
rteg teg vin 10

xdut vin vout ready 0 coldstart

* storage node and converter bias
xstore vout 0 cap_cmim w=115.45u l=115.45u
iload vout 0 dc 0.5n

* READY against half of VOUT, its logic threshold, for the stops only, armed once VOUT has passed
* 0.3 V so that the kick of the input edge on READY at 0 V stops nothing
bsense rel 0 v=v(vout) > 0.3 ? v(ready)-0.5*v(vout) : -0.2

.save v(vin) v(vout) v(ready) v(rel)

* shunt of 1e15 as in the closed-loop bench; steps of at most 0.25 us, because 0.5 us stopped the
* extracted chain at ss_cold and 400 mV with "timestep too small" at 28 us, while 0.4 and 0.25 us
* agreed within 0.1 mV on the peak
.option rshunt=1e15
.tran 5u 60m 0 0.25u uic

.control
* stop once READY has risen and fallen again, past the peak
* 110000 points bound the run where READY never rises, since the ring then runs through all 60 ms;
* they cover about 25 ms of pumping at ss_cold and take about 9 CPU-minutes at tt
* each resume follows a stop that was met before the end, so no second run starts
let tstop = 60m
let budget = 110000
stop when v(rel) > 0.1
stop after $&budget
run
let last = length(time) - 1
if (time[last] < tstop - 1u) & (last < budget - 1) & (v(rel)[last] > 0.1)
  delete all
  stop when v(rel) < -0.1
  stop after $&budget
  resume
end
unlet last
write startup.raw
.endc
.end
