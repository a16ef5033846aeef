pump and ring on a staircase of held output levels

* generator
vteg teg 0 pwl(0 0 10u {vdd})
rteg teg vin 10

* ring free running until the stop edge, which has READY's swing and rise time
vstop drive 0 pwl(0 0 {stop_at} 0 {stop_end} {stop_v})
rstop drive stop 10k

xdut vin stop vout 0 cs_chain

* output held on the staircase, as in the pump bench
vhold hold 0 pwl({staircase})
rhold hold vout 1k

.save i(vhold) v(xdut.ph1) v(xdut.ph2) v(vin) v(stop)

.control
tran {step} {finish} 0 {limit}
write {name}.raw
.endc
.end
