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

* short runs, doubled until the ring has made three rises
* a step of a thousandth of the run: at ss_cold a step of a two-hundredth (2 us and more) ended
* every run after the first in "timestep too small", the loop went on unaware and a 2 s run followed
* vectors made before the first run live in the constant plot and outlive each run's plot
let probe = 100u
let rises = 0
let reached = 0
let finish = 0
while (rises lt 3) & (probe lt 30m)
  let resolution = probe / 1000
  tran $&resolution $&probe
  let last = length(time) - 1
  let reached = time[last]
  let half = vecmax(v(vin)) / 2
  let high = v(xdut.ph1) gt half
  let start = high[1,last] * (1 - high[0,last - 1])
  let rises = mean(start) * last
  let span = probe
  let probe = probe * 2
end

* a failed or ringless probe leaves no record, so the post step fails instead of a run of seconds
if (rises ge 3) & (reached ge span * 0.999)
  * ring period from the first and last rise of the probe
  let moment = time[1,last]
  let first = vecmin(moment * start + span * (1 - start))
  let final = vecmax(moment * start)
  let period = (final - first) / (rises - 1)

  * the net current settles within 0.5 % in 13 periods after the first rise at every corner,
  * so 36 periods from the first rise leave settling and 18 periods in the second half of the
  * record, run with a step limit of a hundredth of a period as in the phase bench
  let finish = first + 36 * period
  let resolution = finish / 500
  let longest = period / 100
  tran $&resolution $&finish 0 $&longest

  if time[length(time) - 1] ge finish * 0.999
    let inet = i(vhold)
    let ph1 = v(xdut.ph1)
    let vin = v(vin)
    set wr_singlescale
    set wr_vecnames
    wrdata pump.txt inet ph1 vin
  else
    echo "pump: the final run stopped early"
  end
else
  echo "pump: no ring period: $&rises rises in a probe of $&span s that stopped at $&reached s"
end
.endc

.end
