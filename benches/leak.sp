cs_chain input current with STOP high, storage node held at 0.75 V
.include $ROOT/cells/cs_chain.spice

* generator
vteg teg 0 pwl(0 0 10u {vdd})
rteg teg vin 10

* stop raised after the pump has run, as at the start of a hold
vstop ready 0 pwl(0 0 300u 0 301u 0.75)
rstop ready stop 10k

xdut vin stop vout 0 cs_chain

* storage node held
vhold hold 0 0.75
rhold hold vout 1k

.save i(vteg)

* with the 10 us default step the chain stopped with "timestep too small" in the stage-3 box diode
* within 50 us at 0 C and 300 mV; with 0.5 us and the default gmin it still stopped at the stop edge
* with bcs capacitors and at the input edge at ff 70 C and 400 mV, so steps are capped at 0.25 us
* and gmin is 1e-14, as in the closed-loop benches
.option gmin=1e-14
.tran 10u 2m 0 0.25u

.control
run
let last = length(time) - 1
if time[last] > 1.99m
  meas tran input avg i(vteg) from=1.5m to=2m
  let core_leak_na = -input * 1e9
  echo "core_leak_na = $&core_leak_na"
else
  echo "leak: the run ended early, so no figure"
end
.endc

.end
