Calibration comparator alone: its decision on OUT 2 mV either side of VREF, and its trip point
.include ../circuits/bias.spice
.include ../circuits/lsdown.spice
.param vdd=3.3 vddd=1.2

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vref vref 0 {vdd/2}
ibias vdda ibias dc 5u
ribias ibias 0 1g
xbias vdda 0 ibias vbp vbpc vbn vbnc bias
xwvbn vbn 0 cparasitic c=40f

* enabled as in calibration, OUT of the op-amp swept about VREF, the logic's buffer as its load
ven en 0 {vdd}
venb en_b 0 0
vout out vref dc 0
xwout out 0 cparasitic c=80f
xlsd vdda vddd 0 out vref vbn en en_b cmp_a lsdown
xwcmp cmp_a 0 cparasitic c=10f
xbcmp cmp cmp_a vddd 0 sg13g2_buf_2
ccmp cmp 0 5f

* the logic's threshold, half of VDDD
vhalf half 0 {vddd/2}

.control
save v(cmp) v(half)
dc vout -5m 5m 0.1m
let threshold = v(half)[0]
meas dc trip when v(cmp)=threshold cross=1
meas dc below find v(cmp) at=-2m
meas dc above find v(cmp) at=2m
let trip_mv = trip*1000
let wrong_decisions = 0
if below > threshold
  let wrong_decisions = wrong_decisions + 1
end
if above < threshold
  let wrong_decisions = wrong_decisions + 1
end
print trip_mv wrong_decisions
.endc
.end
