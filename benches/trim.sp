Reach and step of the offset trim on 10 kOhm
.include ../circuits/tia.spice
.include pins.inc
.include static.inc
.param vdd=3.3 vddd=1.2
.param code=32 rng=0 ramp=0

xtia vdda vddd 0 iin vref ibias vout cmp ISO PARK TIE FOL CMP_EN CAL_HALF
+ TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 FORCE7 FORCE6 FORCE5 FORCE4 FORCE3 FORCE2 FORCE1 FORCE0
+ SENSE7 SENSE6 SENSE5 SENSE4 SENSE3 SENSE2 SENSE1 SENSE0 GCAL tia
ccmp cmp 0 5f

* Each code starts from its own operating point, so the shifters settle from their inputs.
.control
save v(iin) v(vref)
let codes = vector(5)
let codes[0] = 0
let codes[1] = 31
let codes[2] = 32
let codes[3] = 33
let codes[4] = 63
let vos = vector(5)
let k = 0
while k < 5
  let trial = codes[k]
  alterparam code = $&trial
  reset
  tran 1u 20u
  let vdiff = v(iin) - v(vref)
  meas tran vin avg vdiff from=15u to=20u
  let vos[k] = vin*1000
  let k = k + 1
end

* A higher code lowers the offset, so the upward reach is from code 0 and the downward from code 63.
let reach_up = vos[0] - vos[2]
let reach_down = vos[2] - vos[4]
let range_mv = reach_up
if reach_down < reach_up
  let range_mv = reach_down
end
let step_mv = (vos[1] - vos[3])/2
let midcode_lsb = ((vos[1] - vos[2]) - (vos[2] - vos[3]))/(2*step_mv)
print reach_up reach_down range_mv step_mv midcode_lsb
.endc
.end
