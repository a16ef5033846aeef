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

.save v(vin0) v(ph01) v(ph11)
.tran 1u 600u

.control
run
let half = v(vin0)[length(v(vin0))-1]/2
let ta = 0
let tb = 0
let tc = 0
let td = 0
meas tran ta when v(ph01)=$&half rise=3
meas tran tb when v(ph01)=$&half rise=8
meas tran tc when v(ph11)=$&half rise=3
meas tran td when v(ph11)=$&half rise=8
let f0 = 0
let f30 = 0
if tb > ta
  let f0 = 5/(tb-ta)
end
if td > tc
  let f30 = 5/(td-tc)
end
let freq_khz = f0/1e3
let ratio = 0
if f0 > 0
  let ratio = f30/f0
end
echo "freq_khz = $&freq_khz"
echo "freq_ratio_30mv = $&ratio"
.endc
.end
