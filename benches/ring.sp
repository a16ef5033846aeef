cs_core ring frequency with STOP at 0 V and at 30 mV

.param tedge=10u

* generators
vteg0 teg0 0 pwl(0 0 {tedge} {vdd})
rteg0 teg0 vin0 10
vteg1 teg1 0 pwl(0 0 {tedge} {vdd})
rteg1 teg1 vin1 10

* stop inputs
vstop0 stop0 0 0
rstop0 stop0 s0 100k
vstop1 stop1 0 30m
rstop1 stop1 s1 100k

xdut vin0 s0 ph01 ph02 0 cs_core
xdut30 vin1 s1 ph11 ph12 0 cs_core

* phase loads as seen while the pump switches are off
xl01 ph01 0 cap_cmim w=23u l=23u
xl02 ph02 0 cap_cmim w=23u l=23u
xl11 ph11 0 cap_cmim w=23u l=23u
xl12 ph12 0 cap_cmim w=23u l=23u
xr01 ph01 0 cparasitic c=20f
xr02 ph02 0 cparasitic c=20f
xr11 ph11 0 cparasitic c=20f
xr12 ph12 0 cparasitic c=20f

.control
save v(vin0) v(ph01) v(ph11)

* short runs, doubled until both rings show twelve rises after the input edge
let settle = 15u
let probe = 40u
let count = 0
while (count lt 12) & (probe lt 40m)
  let resolution = probe / 1000
  tran $&resolution $&probe
  let half = vecmax(v(vin0)) / 2
  let last = length(time) - 1
  let after = time[1,last] gt settle
  let high = v(ph01) gt half
  let rises0 = mean(high[1,last] * (1 - high[0,last - 1]) * after) * last
  let high = v(ph11) gt half
  let rises1 = mean(high[1,last] * (1 - high[0,last - 1]) * after) * last
  let count = rises0
  if rises1 lt count
    let count = rises1
  end
  let probe = probe * 2
end

* ten periods after the edge
if count ge 12
  meas tran ta when v(ph01)=$&half td=$&settle rise=1
  meas tran tb when v(ph01)=$&half td=$&settle rise=11
  meas tran tc when v(ph11)=$&half td=$&settle rise=1
  meas tran td when v(ph11)=$&half td=$&settle rise=11
  let f0 = 10 / (tb - ta)
  let f30 = 10 / (td - tc)
  let freq_khz = f0 / 1e3
  let ratio = f30 / f0
  echo "freq_khz = $&freq_khz"
  echo "freq_ratio_30mv = $&ratio"
else
  echo "ring: $&count rises after the edge, twelve needed, so no frequency"
end
.endc
.end
