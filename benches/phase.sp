cs_chain non-overlap of the pump phases, storage node held at 0.75 V
.include $ROOT/cells/cs_chain.spice

* generator
vteg teg 0 pwl(0 0 10u {vdd})
rteg teg vin 10

* ring left free running
rstop stop 0 10k

xdut vin stop vout 0 cs_chain

* storage node held
vhold hold 0 0.75
rhold hold vout 1k

.control
save v(vin) v(xdut.ph1) v(xdut.ph2)

* short runs, doubled until phase 1 has risen three times, which gives one period
let probe = 50u
let rises = 0
while (rises lt 3) & (probe lt 20m)
  let step = probe / 1000
  tran $&step $&probe
  let half = vecmax(v(vin)) / 2
  let high = v(xdut.ph1) gt half
  let last = length(high) - 1
  let start = high[1,last] * (1 - high[0,last - 1])
  let rises = mean(start) * last
  let span = probe
  let probe = probe * 2
end

* pump settling, then 10 periods in the second half of the record
let period = span / 4
if rises ge 3
  meas tran rise2 when v(xdut.ph1)=half rise=2
  meas tran rise3 when v(xdut.ph1)=half rise=3
  let period = rise3 - rise2
end
let finish = 20 * period
* a step limit of a hundredth of a period, because longer steps end in "timestep too small" at ss_cold
let resolution = finish / 2000
let longest = period / 100
tran $&resolution $&finish 0 $&longest

let ph1 = v(xdut.ph1)
let ph2 = v(xdut.ph2)
let vin = v(vin)
set wr_singlescale
set wr_vecnames
wrdata phase.txt ph1 ph2 vin
.endc

.end
