* pump current into the storage node held at 0.9 V

.include $ROOT/cells/cs_chain.spice
.include $ROOT/cells/cs_detect.spice

* generator
vteg teg 0 pwl(0 0 10u {vdd})
rteg teg vin 10

* ring left free running
rstop stop 0 10k

xdut vin stop vout 0 cs_chain
xdetect vout ready 0 cs_detect
xready ready 0 cparasitic c=10f

* storage node held at 0.9 V, load beside it
iload vout 0 0.5n
vhold hold 0 0.9
rhold hold vout 1k

.control
save i(vhold) v(xdut.ph1) v(vin)

* short runs, doubled until the ring has made four rises
let probe = 200u
let rises = 0
while (rises lt 4) & (probe lt 30m)
  let resolution = probe / 200
  tran $&resolution $&probe
  let half = vecmax(v(vin)) / 2
  let high = v(xdut.ph1) gt half
  let last = length(high) - 1
  let start = high[1,last] * (1 - high[0,last - 1])
  let rises = mean(start) * last
  let span = probe
  let probe = probe * 2
end

* ring period from the first and last rise of the probe
let moment = time[1,last]
let first = vecmin(moment * start + span * (1 - start))
let final = vecmax(moment * start)
let period = (final - first) / (rises - 1)

* settling and at least 40 periods in the second half of the record
let finish = span + 80 * period
let resolution = finish / 500
tran $&resolution $&finish

let inet = i(vhold)
let ph1 = v(xdut.ph1)
let vin = v(vin)
set wr_singlescale
set wr_vecnames
wrdata pump.txt inet ph1 vin
.endc

.end
