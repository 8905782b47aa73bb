Drift of the trim correction from -20 to 85 C on 1 MOhm
.include ../circuits/tia.spice
.include pins.inc
.include static.inc
.param vdd=3.3 vddd=1.2
.param code=32 rng=7 ramp=0

xtia vdda vddd 0 iin vref ibias vout cmp ISO PARK TIE FOL CMP_EN CAL_HALF
+ TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 FORCE7 FORCE6 FORCE5 FORCE4 FORCE3 FORCE2 FORCE1 FORCE0
+ SENSE7 SENSE6 SENSE5 SENSE4 SENSE3 SENSE2 SENSE1 SENSE0 GCAL tia
ccmp cmp 0 5f

.control
* The trim code is found once after reset and then held while the die warms or
* cools, so this deck sets both ends of the temperature range itself and compares
* the correction that six codes give at each. The temperature is set after every
* reset, because a reset restores the corner's own.
save v(iin) v(vref)
let temps = vector(2)
let temps[0] = -20
let temps[1] = 85
let codes = vector(2)
let codes[0] = 26
let codes[1] = 32
let correction = vector(2)
let vos = vector(2)
let t = 0
while t < 2
  let celsius = temps[t]
  let k = 0
  while k < 2
    let trial = codes[k]
    alterparam code = $&trial
    reset
    option temp = $&celsius
    tran 1u 20u
    let vdiff = v(iin) - v(vref)
    meas tran vin avg vdiff from=15u to=20u
    let vos[k] = vin*1000
    let k = k + 1
  end
  let correction[t] = vos[0] - vos[1]
  let t = t + 1
end

* correction in mV at -20 C and 85 C, then the offset left on a part with 3 mV
* of correction that was calibrated at one end and read at the other
let cold_mv = correction[0]
let hot_mv = correction[1]
let change_pct = 100*(hot_mv/cold_mv - 1)
let residual_mv = 3*abs(hot_mv/cold_mv - 1)
print cold_mv hot_mv change_pct residual_mv
.endc
.end
