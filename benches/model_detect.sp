detector on a driven storage node, capacitor and supply sensed

* 1 fA per volt on every node: the detector's picoampere nodes stop the run without it, and
* a lower shunt moves them
.option rshunt=1e15

* a truncation-error tolerance of 1, as in the detect bench: with ngspice's default of 7 the falling
* edge stopped with "timestep too small"
.option trtol=1

vdrive drive 0 pwl({drive})
rdrive drive vout {source_ohm}

* storage capacitor on its own branch
vstore vout plate 0
xstore plate 0 cap_cmim w=115.45u l=115.45u

* detector with its supply sensed
vsense vout supply 0
xdut supply ready 0 cs_detect

* ready load: the core's stop gates and the route
.include $ROOT/benches/stop_load.inc
xroute ready 0 cparasitic c=10f

* READY near the top of its swing, for the stop of the rising runs
bhigh high 0 v=v(ready)-0.95*v(vout)

.save v(vout) v(ready) v(high) i(vstore) i(vsense)

.control
{stop}
tran {step} {finish} 0 {limit}
write {name}.raw
.endc
.end
